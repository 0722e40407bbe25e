* Niatrim trim search, whole circuit
.param obs_level=0
.include benches/search_board.spice
.end
