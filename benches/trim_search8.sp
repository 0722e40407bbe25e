* Niatrim8 trim search, whole circuit
.param obs_level=0
.model sar_logic d_cosim(simulation="$ROOT/build/cosim/sar_trim_cosim.so" delay=100p)
.include benches/search8_board.spice
.include benches/search_sequence.spice
.end
