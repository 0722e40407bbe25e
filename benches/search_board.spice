* Trim search board
.include netlist/vref.spice
.include netlist/niatrim.spice
.include netlist/sar_io.spice
.include benches/board.spice
.include benches/rep_pad.spice

* DAC code pins at code 63
.include benches/code63_pins.spice

* tester clock through 50 ohm with 2 ns edges, from the end of the supply ramp
vclk clk_src 0 pulse(0 {vdd} 10u 2n 2n 498n 1u)
rclk clk_src clk 50

* fuse pins and trim logic
.include benches/search_pins.spice

* analog top
xtop vdd 0 iout c5 c4 c3 c2 c1 c0 tc2 tc1 tc0 t5 t4 t3 t2 t1 t0
+ rep_en obs rep vtrimref cmp_clk cmp por_n niatrim
