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

* ramp from zero and write the waveforms for the post script
tran 20n 300u
let iout_ua = -i(vload)*1e6
set wr_singlescale
set wr_vecnames
wrdata startup_wave.txt v(xtop.vref) iout_ua
.endc
.end
