* Power-on reset release after a supply ramp
.param ramp_us=10
.include benches/por_board.spice

* supply ramp behind the tester's 1 ohm
vsupply supply 0 pwl(0 0 {ramp_us*1u} {vdd})
rsupply supply vdd 1

.tran 20n {ramp_us*1u+190u}
.save v(vdd) v(por_n) v(vref) i(vpor_meter)

* reset held through the ramp
.meas tran ramp_por_n_max_v max v(por_n) from=0 to={ramp_us*1u}

* release from the end of the ramp, and the supply at release
.meas tran t_release when v(por_n)='vdd/2' rise=1
.meas tran release_us param='t_release*1e6-ramp_us'
.meas tran release_supply_v find v(vdd) when v(por_n)='vdd/2' rise=1

* idle current and reference once released
.meas tran idle avg i(vpor_meter) from={ramp_us*1u+180u} to={ramp_us*1u+190u}
.meas tran idle_na param='idle*1e9'
.meas tran vref_v find v(vref) at={ramp_us*1u+185u}

.end
