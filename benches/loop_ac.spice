* Loop gain by two injections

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
