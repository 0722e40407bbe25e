* Power-on reset levels on a slow supply
.include benches/por_board.spice

* supply: up at the corner's level, over the range from 1.98 V to 1.62 V, then a slow fall to 0 and rise again
vsupply supply 0 pwl(0 0 10u {vdd} 100u {vdd} 150u 1.98 450u 1.62 550u 1.62 850u 1.98 900u 1.98 2.9m 0 3m 0 5m 1.98 5.2m 1.98)
rsupply supply vdd 1

* branch current read from the reset cell's own copy of the reference PMOS
.control
save v(vdd) v(por_n) v(vref) v(xpor.low) @m.xpor.xmirror.msky130_fd_pr__pfet_01v8[id]
tran 100n 5.2m

* count resets inside the supply range
meas tran steady_min_v min v(por_n) from=100u to=900u
let resets = steady_min_v lt 0.81
echo "resets = $&resets"

* find the falling trip and the reference stop on the slow fall
meas tran fall_v find v(vdd) when v(por_n)=0.5 fall=1 from=900u
meas tran copy_live find @m.xpor.xmirror.msky130_fd_pr__pfet_01v8[id] at=900u
let copy_half = 0.5*copy_live
meas tran ref_stop_v find v(vdd) when @m.xpor.xmirror.msky130_fd_pr__pfet_01v8[id]=copy_half fall=1 from=900u

* find the comparator's rising trip and the release on the slow rise
meas tran rise_v find v(vdd) when v(xpor.low)=0.5 fall=last
meas tran release_v find v(vdd) when v(por_n)=0.81 rise=1 from=3m
let hysteresis_mv = (rise_v - fall_v)*1e3
echo "hysteresis_mv = $&hysteresis_mv"
let trip_margin_mv = (fall_v - ref_stop_v)*1e3
echo "trip_margin_mv = $&trip_margin_mv"
.endc

.end
