* Niatrim supply current, full-scale code, replica off
.param trim_code=31
.include netlist/vref.spice
.include netlist/niatrim.spice
.include benches/board.spice
.include benches/rep_pad.spice
.include benches/field_pins.spice

xtop vdd 0 iout c5 c4 c3 c2 c1 c0 tc2 tc1 tc0 t5 t4 t3 t2 t1 t0
+ rep_en obs rep vtrimref cmp_clk cmp por_n niatrim

.control
save v(xtop.xcore.vref) i(vload) i(vsupply)

* settle from the ramp, then average the last 10 us
tran 20n 200u
meas tran idd avg i(vsupply) from=190u to=200u
meas tran vref_v find v(xtop.xcore.vref) at=200u
meas tran iout avg i(vload) from=190u to=200u

* print idd_ua only for a live circuit
let iout_ua = -iout*1e6
echo "iout_ua = $&iout_ua"
let live = (vref_v gt 0.05) and (vref_v lt 0.35) and (iout_ua gt 70) and (iout_ua lt 140)
if live
  let idd_ua = -idd*1e6
  echo "idd_ua = $&idd_ua"
else
  echo "supply: dead circuit, no idd figure"
end
.endc
.end
