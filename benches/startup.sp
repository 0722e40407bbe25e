* Niatrim start-up from a 10 us supply ramp
.include netlist/vref.spice
.include netlist/niatrim.spice

* supply ramp behind the tester's 1 ohm, full supply for the DC solution
vsupply supply 0 dc {vdd} pwl(0 0 10u {vdd})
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

xtop vdd 0 iout c5 c4 c3 c2 c1 c0 tc2 tc1 tc0 t5 t4 t3 t2 t1 t0
+ rep_en obs rep vtrimref cmp_clk cmp niatrim

.control
save v(xtop.vref) i(vload) v(vdd)

* take the fixed expectation from the DC solution, which the start-up keeps live
op
let vref_final = v(xtop.vref)
let iout_final = -i(vload)
echo "vref_dc_v = $&vref_final"
let iout_dc_ua = iout_final*1e6
echo "iout_dc_ua = $&iout_dc_ua"

* ramp from zero and judge against the expectation
tran 20n 300u
let vref_error = abs(v(xtop.vref) - op1.vref_final)/op1.vref_final
let iout_error = abs(-i(vload) - op1.iout_final)/op1.iout_final
meas tran vref_end find vref_error at=300u
meas tran iout_end find iout_error at=300u
meas tran vref_last when vref_error=0.01 cross=last
meas tran iout_last when iout_error=0.01 cross=last

* print settle_us only for a live circuit that arrived
* Untrimmed, the full scale lies within 0.7 to 1.4 of 100 uA, so that is the live window.
let live = (op1.vref_final gt 0.05) and (op1.vref_final lt 0.35) and (op1.iout_final gt 70e-6) and (op1.iout_final lt 140e-6)
let arrived = (vref_end lt 0.01) and (iout_end lt 0.01)
if live and arrived
  let settle_us = vref_last*1e6
  if iout_last gt vref_last
    let settle_us = iout_last*1e6
  end
  echo "settle_us = $&settle_us"
else
  echo "startup: no settle time, live $&live arrived $&arrived"
end
.endc
.end
