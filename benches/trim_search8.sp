* Niatrim8 trim search, whole circuit
.param obs_level=0
.model sar_logic d_cosim(simulation="$ROOT/build/cosim/sar_trim_cosim.so" delay=100p)
.include benches/search8_board.spice

* cap the step at 200 ns between events
* The 8-bit circuit costs about ten times the 6-bit one a time point. The comparator's strobes,
* the clock and the logic's outputs are events that set their own steps.
.control
set search_max_step = 200n
.endc

* solve with KLU
* It takes a third less time here than the default solver, with the same code and full scale.
.option klu
.include benches/search_sequence.spice
.end
