* Niatrim power-up with the clock idle and the trim logic on kit gates
.include netlist/vref.spice
.include netlist/niatrim.spice
.include netlist/sar_trim_gates.spice
.include benches/board_loads.spice
.include benches/rep_pad.spice

* supply: up in 10 us, a dip to 0.2 V from 46 to 76 us, up again in 10 us
* The flops must enter the final ramp with searched set, so the first power-up and a search
* start at full supply set it, and the supply then stops at 0.2 V instead of 0 V, where the
* kit's latches keep their state. A dip to 0 V would let them wake in any state and pass the
* bench without a reset.
vsupply supply 0 pwl(0 0 10u {vdd} 46u {vdd} 56u 0.2 66u 0.2 76u {vdd})
rsupply supply vdd 1

* code 63, TC code 3 and trim_in 21, as in the search board
.include benches/code63_pins.spice
.include benches/search_fuses.spice

* rst_n tied to vdd, obs tied low
rrst vdd rst_n 1k
robs 0 obs 1k

* start pulse and six clock edges at full supply, then clk held low
* start is seen at the third edge, which sets searched and clears the code, so t reads 0
* until a reset returns it to trim_in.
vstart start_src 0 pwl(0 0 40u 0 40.002u {vdd} 44u {vdd} 44.002u 0)
rstart start_src start 1k
vclk clk_src 0 pwl(0 0 41u 0 41.002u {vdd} 41.5u {vdd} 41.502u 0
+ 42u 0 42.002u {vdd} 42.5u {vdd} 42.502u 0 43u 0 43.002u {vdd} 43.5u {vdd} 43.502u 0
+ 44u 0 44.002u {vdd} 44.5u {vdd} 44.502u 0 45u 0 45.002u {vdd} 45.5u {vdd} 45.502u 0
+ 46u 0 46.002u {vdd} 46.5u {vdd} 46.502u 0)
rclk clk_src clk 50

* trim logic on kit gates and analog top
xlogic vdd 0 clk rst_n por_n start cmp trim_in5 trim_in4 trim_in3 trim_in2 trim_in1 trim_in0
+ t5 t4 t3 t2 t1 t0 rep_en cmp_clk done trim5 trim4 trim3 trim2 trim1 trim0 sar_trim_gates
xtop vdd 0 iout c5 c4 c3 c2 c1 c0 tc2 tc1 tc0 t5 t4 t3 t2 t1 t0
+ rep_en obs rep vtrimref cmp_clk cmp por_n niatrim

* wire estimates between the logic and the analog top
cw_cmp_clk cmp_clk 0 20f
cw_rep_en rep_en 0 20f

.control
save v(vdd) v(xtop.xcore.vref) v(por_n) i(vload) v(xlogic.searched) v(rep_en)
+ v(t5) v(t4) v(t3) v(t2) v(t1) v(t0)
tran 50n 180u

* release of the first power-on reset
meas tran first_release when v(por_n)=0.9 rise=1
let first_release_us = first_release*1e6
echo "first_release_us = $&first_release_us"

* state before the dip, with the clock stopped since 46.5 us
meas tran start_supply_v find v(vdd) at=46u
meas tran start_searched find v(xlogic.searched) at=46u
meas tran start5 find v(t5) at=46u
meas tran start4 find v(t4) at=46u
meas tran start3 find v(t3) at=46u
meas tran start2 find v(t2) at=46u
meas tran start1 find v(t1) at=46u
meas tran start0 find v(t0) at=46u
let start_half = start_supply_v/2
let start_code = 32*(start5 gt start_half) + 16*(start4 gt start_half) + 8*(start3 gt start_half) + 4*(start2 gt start_half) + 2*(start1 gt start_half) + (start0 gt start_half)
echo "start_code = $&start_code"

* the dip and the reset through it
meas tran dip_supply_v min v(vdd) from=56u to=66u
meas tran dip_searched_v find v(xlogic.searched) at=66u
meas tran dip_por_n_max_v max v(por_n) from=56u to=76u
meas tran release when v(por_n)=0.9 rise=1 from=76u
let release_us = release*1e6 - 76
echo "release_us = $&release_us"

* code on t after the ramp
meas tran supply_v find v(vdd) at=175u
meas tran vref_v find v(xtop.xcore.vref) at=175u
meas tran iout_end avg i(vload) from=170u to=180u
meas tran end5 find v(t5) at=175u
meas tran end4 find v(t4) at=175u
meas tran end3 find v(t3) at=175u
meas tran end2 find v(t2) at=175u
meas tran end1 find v(t1) at=175u
meas tran end0 find v(t0) at=175u
let half = supply_v/2
let code = 32*(end5 gt half) + 16*(end4 gt half) + 8*(end3 gt half) + 4*(end2 gt half) + 2*(end1 gt half) + (end0 gt half)
echo "power_up_code = $&code"

* judge t against trim_in (21) only for a live circuit that entered the dip with searched set
let fs = -iout_end*1e6
let live = (vref_v gt 0.05) and (vref_v lt 0.35) and (fs gt 50) and (fs lt 150)
let started = (start_searched gt start_half) and (start_code ne 21)
if live and started
  let trim_in_match = code eq 21
  echo "trim_in_match = $&trim_in_match"
else
  echo "power_up_idle: no result, live $&live, searched set before the dip $&started"
end
.endc
.end
