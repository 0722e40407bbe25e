* Niatrim8 analog top, 8-bit mode
* The top closes its V-to-I loop by tying gate_ota to gate in niatrim8 below. A loop-gain
* bench instantiates niatrim8_open and puts its probe between the two.
.subckt niatrim8_open vdd vss iout load rst_n code7 code6 code5 code4 code3 code2 code1 code0
+ tc2 tc1 tc0 t5 t4 t3 t2 t1 t0 rep_en obs rep vtrimref cmp_clk cmp por_n gate_ota gate

* reference
xvref vdd vss vref vbp tc2 tc1 tc0 vref

* power-on reset
xpor vdd vss vbp por_n por

* V-to-I loop
xota vdd vss vref fb gate_ota vbp obs_gated ota
xvtoi vdd vss gate fb drain rep obs_gated t5 t4 t3 t2 t1 t0 vtoi

* obs interlock
xobsgate rep_en obs vss vss vdd vdd obs_gated sky130_fd_sc_hd__and2b_1

* code register and thermometer decoder
* The register is cleared by por_n as well as rst_n, so every unit is off until the first
* load edge after power-up.
xdecoder vdd vss load por_n rst_n code7 code6 code5 code4 code3 code2 code1 code0
+ u14 u13 u12 u11 u10 u9 u8 u7 u6 u5 u4 u3 u2 u1 u0 b3 b2 b1 b0 dac8_decoder

* mirror and DAC
xmirror vdd vss drain odac rep rep_en pmirror8
xdac vdd vss odac iout u14 u13 u12 u11 u10 u9 u8 u7 u6 u5 u4 u3 u2 u1 u0 b3 b2 b1 b0 dac8

* comparator
xcmp vdd vss cmp_clk rep vtrimref cmp cmp_b strongarm

* rep hold capacitor
xhold rep vss rep_hold

* wire estimates
cw_rep rep vss 150f
cw_iout iout vss 150f
cw_vtrimref vtrimref vss 50f
cw_drain drain vss 20f
cw_load load vss 30f
.ends niatrim8_open

.subckt niatrim8 vdd vss iout load rst_n code7 code6 code5 code4 code3 code2 code1 code0
+ tc2 tc1 tc0 t5 t4 t3 t2 t1 t0 rep_en obs rep vtrimref cmp_clk cmp por_n
xcore vdd vss iout load rst_n code7 code6 code5 code4 code3 code2 code1 code0
+ tc2 tc1 tc0 t5 t4 t3 t2 t1 t0 rep_en obs rep vtrimref cmp_clk cmp por_n gate gate niatrim8_open
.ends niatrim8
