* Supply current run

.control
save v(xtop.xcore.vref) v(code_share) i(vload) i(vsupply)

* settle from the ramp, then average the last 10 us
* A deck may cap the time step with supply_max_step, set in a control block of its own.
if $?supply_max_step
  tran 20n 200u 0 $supply_max_step
else
  tran 20n 200u
end
meas tran idd avg i(vsupply) from=190u to=200u
meas tran vref_v find v(xtop.xcore.vref) at=200u
meas tran iout avg i(vload) from=190u to=200u

* print idd_ua only for a live circuit, with iout within 40 uA of its share of 100 uA
meas tran share find v(code_share) at=200u
let iout_ua = -iout*1e6
echo "iout_ua = $&iout_ua"
let live = (vref_v gt 0.05) and (vref_v lt 0.35) and (abs(iout_ua - 100*share) lt 40)
if live
  let idd_ua = -idd*1e6
  echo "idd_ua = $&idd_ua"
else
  echo "supply: dead circuit, no idd figure"
end
.endc
