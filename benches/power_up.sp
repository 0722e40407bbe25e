* Niatrim power-up with rst_n tied high and the logic started at ones
.model sar_logic d_cosim(simulation="$ROOT/build/cosim_ones/sar_trim_ones.so" delay=100p)
.include benches/search_board.spice

* rst_n tied to vdd, start and obs tied low
rrst vdd rst_n 1k
rstart 0 start 1k
robs 0 obs 1k

.control
save v(vdd) v(xtop.xcore.vref) v(por_n) i(vload) v(t5) v(t4) v(t3) v(t2) v(t1) v(t0)
tran 50n 140u

* code on t before the first clock edge
* The simulated flops clear only at a clock edge with reset asserted, unlike the silicon's
* level-sensitive clear, so the ones of the start state show on t until the tester clock
* starts at 10 us. The reset cell must still hold reset at that edge.
meas tran early_supply_v find v(vdd) at=9.5u
meas tran early5 find v(t5) at=9.5u
meas tran early4 find v(t4) at=9.5u
meas tran early3 find v(t3) at=9.5u
meas tran early2 find v(t2) at=9.5u
meas tran early1 find v(t1) at=9.5u
meas tran early0 find v(t0) at=9.5u
let early_half = early_supply_v/2
let start_code = 32*(early5 gt early_half) + 16*(early4 gt early_half) + 8*(early3 gt early_half) + 4*(early2 gt early_half) + 2*(early1 gt early_half) + (early0 gt early_half)
echo "start_code = $&start_code"

* release of the power-on reset
meas tran por_release when v(por_n)=0.9 rise=1
let por_release_us = por_release*1e6
echo "por_release_us = $&por_release_us"

* code on t after power-up
meas tran supply_v find v(vdd) at=135u
meas tran vref_v find v(xtop.xcore.vref) at=135u
meas tran iout_end avg i(vload) from=130u to=140u
meas tran end5 find v(t5) at=135u
meas tran end4 find v(t4) at=135u
meas tran end3 find v(t3) at=135u
meas tran end2 find v(t2) at=135u
meas tran end1 find v(t1) at=135u
meas tran end0 find v(t0) at=135u
let half = supply_v/2
let code = 32*(end5 gt half) + 16*(end4 gt half) + 8*(end3 gt half) + 4*(end2 gt half) + 2*(end1 gt half) + (end0 gt half)
echo "power_up_code = $&code"

* judge t against trim_in (21) only for a live circuit started at ones
let fs = -iout_end*1e6
let live = (vref_v gt 0.05) and (vref_v lt 0.35) and (fs gt 50) and (fs lt 150)
if live and (start_code eq 63)
  let trim_in_match = code eq 21
  echo "trim_in_match = $&trim_in_match"
else
  echo "power_up: no result, live $&live, start code $&start_code"
end
.endc
.end
