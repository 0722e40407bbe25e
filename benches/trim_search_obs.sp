* Niatrim trim search with the obs pin held high
.param obs_level=1
.model sar_logic d_cosim(simulation="$ROOT/build/cosim/sar_trim_cosim.so" delay=100p)
.include benches/search_board.spice
.include benches/search_sequence.spice
.end
