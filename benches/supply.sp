* Niatrim supply current, full-scale code, replica off
.include netlist/vref.spice
.include netlist/niatrim.spice

* supply ramp behind the tester's 1 ohm
vsupply supply 0 pwl(0 0 10u {vdd})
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

* logic idle: trim code forced, replica off, comparator not strobed
rrep_en 0 rep_en 1k
robs 0 obs 1k
rcmp_clk 0 cmp_clk 1k

xtop vdd 0 iout c5 c4 c3 c2 c1 c0 tc2 tc1 tc0 t5 t4 t3 t2 t1 t0
+ rep_en obs rep vtrimref cmp_clk cmp niatrim

.control
save v(xtop.vref) i(vload) i(vsupply)

* settle from the ramp, then average the last 10 us
tran 20n 200u
meas tran idd avg i(vsupply) from=190u to=200u
meas tran vref_v find v(xtop.vref) at=200u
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
