cmp_offset: StrongARM offset on the replica node

* supply
vsupply vdd 0 {vdd}

* replica side, ramped 0.2 mV per strobe through the off-chip resistor
* The ramp holds 10 mV low for the decision-time strobe, then runs 20 mV, which covers five
* sigma of offset either way. The 2.5 us lag of rep reads as about 0.5 mV of positive offset.
.param ramp_rate=200
vramp ramp 0 pwl(0 {vtrimref-0.010} 6u {vtrimref-0.010} 106u {vtrimref+0.010})
rext ramp rep {rext}

* hold capacitor beside the comparator and tester probe
xhold rep 0 rep_hold
cw_rep rep 0 150f
cprobe_rep rep 0 20p

* tester reference
vtester refsrc 0 {vtrimref}
rtester refsrc inn 1k
cprobe_inn inn 0 20p

* strobe at 1 MHz through a kit buffer
vstrobe strobe 0 pulse(0 {vdd} 0.5u 1n 1n 499n 1u)
xbuf strobe 0 0 vdd vdd cmp_clk sky130_fd_sc_hd__buf_2

* comparator and its load
xdut vdd 0 cmp_clk rep inn outp outn strongarm
xloadn outn 0 0 vdd vdd outn_buf sky130_fd_sc_hd__buf_2

* sample outp in precharge, 250 ns after each strobe, as the trim logic does
* Deciding from outp itself would count a runt at a strobe as a flip.
vsample sample 0 pulse(0 {vdd} 1.25u 1n 1n 199n 1u)
xsbuf sample 0 0 vdd vdd sample_clk sky130_fd_sc_hd__buf_2
xflop sample_clk outp 0 0 vdd vdd decision sky130_fd_sc_hd__dfxtp_1

* Steps of up to 20 ns between strobes read the same offset as 2 ns steps in a third less time.
.tran 2n 106u 0 20n
.save v(ramp) v(rep) v(cmp_clk) v(outp) v(decision) v(xdut.xp)

* find the first strobe that reads the replica above vtrimref
* The sample comes 0.75 us after the strobe, so the ramp is taken back by that time.
.meas tran v_flip find v(ramp) when v(decision)='vdd/2' rise=1 td=3u
.meas tran offset_mv param='(v_flip-ramp_rate*0.75e-6-vtrimref)*1000'

* check liveness from the sampled swing over the ramp
.meas tran decision_low max v(decision) from=3u to=4u
.meas tran decision_high min v(decision) from=105u to=106u
.meas tran swing_v param='decision_high-decision_low'

* measure decision time at the same strobe, 10 mV below the reference
.meas tran t_strobe when v(cmp_clk)='vdd/2' rise=5
.meas tran t_decide when v(xdut.xp)='vdd/2' fall=5
.meas tran decision_ns param='(t_decide-t_strobe)*1e9'

.end
