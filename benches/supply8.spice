* Supply current board, 8-bit mode
.param rst_level=1
.include netlist/vref.spice
.include netlist/niatrim8.spice
.include benches/board.spice
.include benches/rep_pad.spice
.include benches/field_pins8.spice

* code share of full scale, for the live check
bshare code_share 0 v={dac_code/255}

xtop vdd 0 iout code_load rst_n code7 code6 code5 code4 code3 code2 code1 code0
+ tc2 tc1 tc0 t5 t4 t3 t2 t1 t0 rep_en obs rep vtrimref cmp_clk cmp por_n niatrim8

* cap the step at 500 ns
* The circuit is quiet once loaded, and a time point costs about ten times the 6-bit one.
.control
set supply_max_step = 500n
.endc
.include benches/supply_run.spice
