* Niatrim trim search with the obs pin held high
.param obs_level=1
.include benches/search_board.spice
.end
