* Supply current board and run
.include netlist/vref.spice
.include netlist/niatrim.spice
.include benches/board.spice
.include benches/rep_pad.spice
.include benches/field_pins.spice

* code share of full scale, for the live check
bshare code_share 0 v={dac_code/63}

xtop vdd 0 iout c5 c4 c3 c2 c1 c0 tc2 tc1 tc0 t5 t4 t3 t2 t1 t0
+ rep_en obs rep vtrimref cmp_clk cmp por_n niatrim

.control
save v(xtop.xcore.vref) v(code_share) i(vload) i(vsupply)

* settle from the ramp, then average the last 10 us
tran 20n 200u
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
