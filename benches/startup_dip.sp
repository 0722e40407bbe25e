* Niatrim restart after a 1 us supply dip to 0 V
.param trim_code=31 dac_code=63 dip_at_us=80 dip_us=1 edge_us=0.1
.include netlist/vref.spice
.include netlist/niatrim.spice
.include benches/board_loads.spice
.include benches/rep_pad.spice
.include benches/field_pins.spice

* supply behind the tester's 1 ohm, up in 10 us and dipped once the part has settled
vsupply supply 0 dc {vdd} pwl(0 0 10u {vdd} {dip_at_us*1u} {vdd} {(dip_at_us+edge_us)*1u} 0
+ {(dip_at_us+edge_us+dip_us)*1u} 0 {(dip_at_us+2*edge_us+dip_us)*1u} {vdd})
rsupply supply vdd 1

xtop vdd 0 iout c5 c4 c3 c2 c1 c0 tc2 tc1 tc0 t5 t4 t3 t2 t1 t0
+ rep_en obs rep vtrimref cmp_clk cmp por_n niatrim

.tran 20n {(dip_at_us+2*edge_us+dip_us+50)*1u} 0 200n

.control
save v(xtop.xcore.vref) i(vload) v(vdd)

* take the fixed expectation from the DC solution
op
let vref_final = v(xtop.xcore.vref)
let iout_final = -i(vload)
echo "vref_dc_v = $&vref_final"
let iout_dc_ua = iout_final*1e6
echo "iout_dc_ua = $&iout_dc_ua"

* ramp and dip
run

* count from the supply's return to 99 % of its level
let level = 0.99*v(vdd)[length(v(vdd)) - 1]
meas tran back when v(vdd)=$&level rise=2
let back_us = back*1e6
echo "supply_back_us = $&back_us"

* write the waveforms for the post script
let iout_ua = -i(vload)*1e6
set wr_singlescale
set wr_vecnames
wrdata startup_wave.txt v(xtop.xcore.vref) iout_ua
.endc
.end
