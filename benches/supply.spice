* Supply current board and run
.include netlist/vref.spice
.include netlist/niatrim.spice
.include benches/board.spice
.include benches/rep_pad.spice
.include benches/field_pins.spice

* code share of full scale, for the live check
bshare code_share 0 v={dac_code/63}

xtop vdd 0 iout c5 c4 c3 c2 c1 c0 tc2 tc1 tc0 t5 t4 t3 t2 t1 t0
+ rep_en obs rep vtrimref cmp_clk cmp por_n niatrim

.include benches/supply_run.spice
