* Niatrim V-to-I loop phase margin
.include netlist/vref.spice

* supply behind the tester's 1 ohm
vsupply supply 0 {vdd}
rsupply supply vdd 1

* CML tail held at vout
vload load 0 {vout}
rload iout load 50
cload iout 0 1p

* rep pad, off-chip 32 kOhm and probe
rext rep 0 {rext}
cprobe rep 0 20p

* tester reference
vref_tester tref 0 {vtrimref}
rref_tester tref vtrimref 1k
cref_tester vtrimref 0 20p

* fuse pins: code 63, TC code 3, trim code 31
rc5 vdd c5 1k
rc4 vdd c4 1k
rc3 vdd c3 1k
rc2 vdd c2 1k
rc1 vdd c1 1k
rc0 vdd c0 1k
rtc2 0 tc2 1k
rtc1 vdd tc1 1k
rtc0 vdd tc0 1k
rt5 0 t5 1k
rt4 vdd t4 1k
rt3 vdd t3 1k
rt2 vdd t2 1k
rt1 vdd t1 1k
rt0 vdd t0 1k

* logic idle: replica, obs and strobe low
rrep_en 0 rep_en 1k
robs 0 obs 1k
rcmp_clk 0 cmp_clk 1k

* analog top, opened between the OTA and the follower gate
* The 0 V source and the injection current form Tian's loop probe, which leaves the
* operating point untouched and needs no ideal inductor.
xvref vdd 0 vref vbp tc2 tc1 tc0 vref
xota vdd 0 vref fb gate_ota vbp ota
vprobe gate_ota gate dc 0 ac 1
iprobe 0 gate_ota dc 0 ac 0
xvtoi vdd 0 gate fb drain rep obs_gated t5 t4 t3 t2 t1 t0 vtoi
xobsgate rep_en obs 0 0 vdd vdd obs_gated sky130_fd_sc_hd__and2b_1
xmirror vdd 0 drain odac rep rep_en pmirror
xdac vdd 0 odac iout c5 c4 c3 c2 c1 c0 dac
xcmp vdd 0 cmp_clk rep vtrimref cmp cmp_b strongarm
xcrep1 rep 0 sky130_fd_pr__cap_mim_m3_1 w=38 l=38
xcrep2 rep 0 sky130_fd_pr__cap_mim_m3_1 w=38 l=38
xcrep3 rep 0 sky130_fd_pr__cap_mim_m3_1 w=38 l=38
xcrep4 rep 0 sky130_fd_pr__cap_mim_m3_1 w=38 l=38
cw_rep rep 0 150f
cw_iout iout 0 100f
cw_vtrimref vtrimref 0 50f
cw_drain drain 0 20f

.control
save v(vref) v(gate_ota) v(gate) i(vprobe) i(vload)

* check the operating point is live
op
let vref_v = v(vref)
let iout_ua = -i(vload)*1e6
echo "vref_v = $&vref_v"
echo "iout_ua = $&iout_ua"
let live = (vref_v gt 0.05) and (vref_v lt 0.35) and (iout_ua gt 70) and (iout_ua lt 140)

* voltage injection
ac dec 40 1 1g
let a_volt = i(vprobe)
let b_volt = v(gate_ota)

* current injection
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 40 1 1g
let c_curr = i(vprobe)

* combine the two injections
let t_volt = -ac1.b_volt/(ac1.b_volt - 1)
let t_curr = -(1 - c_curr)/c_curr
let loop = (t_volt*t_curr - 1)/(t_volt + t_curr + 2)
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
meas ac ugf_hz when loop_db=0 fall=1
meas ac phase_at_ugf find loop_phase at=ugf_hz
meas ac dc_gain_db find loop_db at=1

* print pm_deg only for a live circuit
if op1.live
  let pm_deg = 180 + phase_at_ugf
  echo "pm_deg = $&pm_deg"
else
  echo "loop_pm: dead circuit, no phase margin"
end
.endc
.end
