* Niatrim start-up from a fast supply ramp
.param trim_code=31 dac_code=63 ramp_us=0.1
.include netlist/vref.spice
.include netlist/niatrim.spice
.include benches/startup_board.spice
.include benches/rep_pad.spice
.include benches/field_pins.spice

* supply ramp behind the tester's 1 ohm, full supply for operating points
vsupply supply 0 dc {vdd} pwl(0 0 {ramp_us*1u} {vdd})
rsupply supply vdd 1

xtop vdd 0 iout c5 c4 c3 c2 c1 c0 tc2 tc1 tc0 t5 t4 t3 t2 t1 t0
+ rep_en obs rep vtrimref cmp_clk cmp por_n niatrim

.tran 20n {ramp_us*1u+100u} 0 200n

.control
save v(xtop.xcore.vref) i(vload) v(vdd)

* take the fixed expectation from the DC solution
op
let vref_final = v(xtop.xcore.vref)
let iout_final = -i(vload)
echo "vref_dc_v = $&vref_final"
let iout_dc_ua = iout_final*1e6
echo "iout_dc_ua = $&iout_dc_ua"

* ramp from zero and write the waveforms for the post script
run
let iout_ua = -i(vload)*1e6
set wr_singlescale
set wr_vecnames
wrdata startup_wave.txt v(xtop.xcore.vref) iout_ua
.endc
.end
