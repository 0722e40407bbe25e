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

* fuse pins, tester clock and trim logic
.include benches/search_pins.spice

* analog top, its register cleared by rst_n with the logic
xtop vdd 0 iout code_load rst_n code7 code6 code5 code4 code3 code2 code1 code0
+ tc2 tc1 tc0 t5 t4 t3 t2 t1 t0 rep_en obs rep vtrimref cmp_clk cmp por_n niatrim8
