* Trim search board, 8-bit mode
.include netlist/vref.spice
.include netlist/niatrim8.spice
.include netlist/sar_io.spice
.include benches/board.spice
.include benches/rep_pad.spice

* DAC code pins at code 255
rcode7 vdd code7 1k
rcode6 vdd code6 1k
rcode5 vdd code5 1k
rcode4 vdd code4 1k
rcode3 vdd code3 1k
rcode2 vdd code2 1k
rcode1 vdd code1 1k
rcode0 vdd code0 1k

* one code load through 50 ohm with 2 ns edges, 10 us after rst_n releases the register
vload_clk load_src 0 pwl(0 0 40.25u 0 40.252u {vdd} 40.75u {vdd} 40.752u 0)
rload_clk load_src code_load 50

* tester clock through 50 ohm, 1 MHz from the end of the supply ramp
* The edges are tanh-shaped, about 8 ns, so the source sets no breakpoints. That saves a
* third of the 8-bit search's time points, which cost about ten times the 6-bit ones.
bclk clk_src 0 v = time < 10u ? 0 : {vdd}/2*(1 + tanh(40*sin(2*pi*1e6*(time - 10u))))
rclk clk_src clk 50

* fuse pins and trim logic
.include benches/search_pins.spice

* analog top, its register cleared by rst_n with the logic
xtop vdd 0 iout code_load rst_n code7 code6 code5 code4 code3 code2 code1 code0
+ tc2 tc1 tc0 t5 t4 t3 t2 t1 t0 rep_en obs rep vtrimref cmp_clk cmp por_n niatrim8
