cmp_kickback: StrongARM kickback on rep held by the on-chip capacitance

* supply
vsupply vdd 0 {vdd}

* replica side, held 10 mV below and then 10 mV above vtrimref through the off-chip resistor
* The step comes 15 us ahead of the second strobe, so rep has settled to within 20 uV at the
* high capacitor corner.
vhold hold 0 pwl(0 {vtrimref-0.010} 5u {vtrimref-0.010} 5.01u {vtrimref+0.010})
rext hold rep {rext}

* on-chip hold capacitance and rep wiring, no tester probe
xhold rep 0 rep_hold
cw_rep rep 0 150f

* tester reference
vtester refsrc 0 {vtrimref}
rtester refsrc inn 1k
cprobe_inn inn 0 20p

* strobe through a kit buffer with the logic's timing
* The logic holds cmp_clk high for one 1 MHz clock after 16 clocks of settling, so rep
* starts each strobe fully recovered from the last one.
vstrobe strobe 0 pulse(0 {vdd} 3u 1n 1n 999n 17u)
xbuf strobe 0 0 vdd vdd cmp_clk sky130_fd_sc_hd__buf_2

* comparator, with a kit buffer standing in for the logic input on cmp
xdut vdd 0 cmp_clk rep inn outp outn strongarm
xload outp 0 0 vdd vdd outp_buf sky130_fd_sc_hd__buf_2

.tran 1n 22u
.save v(hold) v(rep) v(cmp_clk) v(outp)

* measure the worst excursion of rep from the held level at the strobes of 3 and 20 us
.meas tran low_max max v(rep) from=2.9u to=4.9u
.meas tran low_min min v(rep) from=2.9u to=4.9u
.meas tran high_max max v(rep) from=19.9u to=21.9u
.meas tran high_min min v(rep) from=19.9u to=21.9u
.meas tran kick_low_mv param='max(low_max-vtrimref+0.010, vtrimref-0.010-low_min)*1000'
.meas tran kick_high_mv param='max(high_max-vtrimref-0.010, vtrimref+0.010-high_min)*1000'
.meas tran kickback_mv param='max(kick_low_mv, kick_high_mv)'

* check that the comparator decides both ways
.meas tran outp_low find v(outp) at=3.5u
.meas tran outp_high find v(outp) at=20.5u
.meas tran swing_v param='outp_high-outp_low'

.end
