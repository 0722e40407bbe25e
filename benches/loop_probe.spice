* V-to-I loop probe board
.include netlist/vref.spice
.include netlist/niatrim.spice
.include benches/board.spice

* analog top, opened between the OTA and the follower gate
* The 0 V source and the injection current form Tian's loop probe, which leaves the
* operating point untouched and needs no ideal inductor.
vprobe gate_ota gate dc 0 ac 1
iprobe 0 gate_ota dc 0 ac 0
xtop vdd 0 iout c5 c4 c3 c2 c1 c0 tc2 tc1 tc0 t5 t4 t3 t2 t1 t0
+ rep_en obs rep vtrimref cmp_clk cmp por_n gate_ota gate niatrim_open

.control
save v(xtop.vref) v(gate_ota) v(gate) i(vprobe) i(vload)

* check the operating point is live
op
let vref_v = v(xtop.vref)
let iout_ua = -i(vload)*1e6
echo "vref_v = $&vref_v"
echo "iout_ua = $&iout_ua"
* Over the trim range the full scale spans 68 to 155 uA at the corners and crossings. The
* window of 50 to 200 uA covers that and still rejects a dead loop or a gate railed at vdd.
let live = (vref_v gt 0.05) and (vref_v lt 0.35) and (iout_ua gt 50) and (iout_ua lt 200)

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
