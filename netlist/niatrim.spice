* Niatrim analog top

* The top closes its V-to-I loop by tying gate_ota to gate in niatrim below. A loop-gain
* bench instantiates niatrim_open and puts its probe between the two.
.subckt niatrim_open vdd vss iout c5 c4 c3 c2 c1 c0 tc2 tc1 tc0 t5 t4 t3 t2 t1 t0
+ rep_en obs rep vtrimref cmp_clk cmp por_n gate_ota gate

* reference
xvref vdd vss vref vbp tc2 tc1 tc0 vref

* power-on reset
xpor vdd vss vbp por_n por

* V-to-I loop
xota vdd vss vref fb gate_ota vbp obs_gated ota
xvtoi vdd vss gate fb drain rep obs_gated t5 t4 t3 t2 t1 t0 vtoi

* obs interlock
* The obs switch is closed only while rep_en is low, so a search started with obs still
* high never sees fb on rep.
xobsgate rep_en obs vss vss vdd vdd obs_gated sky130_fd_sc_hd__and2b_1

* mirror and DAC
xmirror vdd vss drain odac rep rep_en pmirror
xdac vdd vss odac iout c5 c4 c3 c2 c1 c0 dac

* comparator
xcmp vdd vss cmp_clk rep vtrimref cmp cmp_b strongarm

* rep hold capacitor
xhold rep vss rep_hold

* wire estimates
cw_rep rep vss 150f
cw_iout iout vss 100f
cw_vtrimref vtrimref vss 50f
cw_drain drain vss 20f
.ends niatrim_open

.subckt niatrim vdd vss iout c5 c4 c3 c2 c1 c0 tc2 tc1 tc0 t5 t4 t3 t2 t1 t0
+ rep_en obs rep vtrimref cmp_clk cmp por_n
xcore vdd vss iout c5 c4 c3 c2 c1 c0 tc2 tc1 tc0 t5 t4 t3 t2 t1 t0
+ rep_en obs rep vtrimref cmp_clk cmp por_n gate gate niatrim_open
.ends niatrim
