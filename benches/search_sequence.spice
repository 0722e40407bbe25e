* Tester sequence of a trim search

* obs pin, held at obs_level through the search
* It is released at 280 us, after done, because obs mode puts fb on the loaded rep pad and
* the full scale is read in normal mode.
vobs obs_src 0 pwl(0 0 10u {vdd*obs_level} 280u {vdd*obs_level} 280.002u 0)
robs obs_src obs 1k

* reset and start through 50 ohm with 2 ns edges
vrst rst_src 0 pwl(0 0 30u 0 30.002u {vdd})
rrst rst_src rst_n 50
vstart start_src 0 pwl(0 0 150u 0 150.002u {vdd} 152u {vdd} 152.002u 0)
rstart start_src start 50

.control
save v(vdd) v(xtop.xcore.vref) v(xtop.xcore.drain) i(vload) v(rep) v(done) v(t5) v(t4) v(t3) v(t2) v(t1) v(t0)

* run to the end of the search and past the replica's release
* A deck may cap the time step with search_max_step, set in a control block of its own.
if $?search_max_step
  tran 50n 300u 0 $search_max_step
else
  tran 50n 300u
end

* trim pins before the search
meas tran pre5 find v(t5) at=140u
meas tran pre4 find v(t4) at=140u
meas tran pre3 find v(t3) at=140u
meas tran pre2 find v(t2) at=140u
meas tran pre1 find v(t1) at=140u
meas tran pre0 find v(t0) at=140u
meas tran supply_v find v(vdd) at=140u
let half = supply_v/2
let preload = 32*(pre5 gt half) + 16*(pre4 gt half) + 8*(pre3 gt half) + 4*(pre2 gt half) + 2*(pre1 gt half) + (pre0 gt half)
let preload_match = preload eq 21
echo "preload_code = $&preload"
echo "preload_match = $&preload_match"

* liveness and headroom before the search
meas tran vref_v find v(xtop.xcore.vref) at=140u
meas tran mirror_in_v find v(xtop.xcore.drain) at=140u
meas tran mirror_in_min_v min v(xtop.xcore.drain) from=150u to=300u

* result after the search
meas tran done_v find v(done) at=295u
meas tran end_supply_v find v(vdd) at=295u
meas tran end5 find v(t5) at=295u
meas tran end4 find v(t4) at=295u
meas tran end3 find v(t3) at=295u
meas tran end2 find v(t2) at=295u
meas tran end1 find v(t1) at=295u
meas tran end0 find v(t0) at=295u
meas tran iout_end avg i(vload) from=290u to=300u
let code = 32*(end5 gt half) + 16*(end4 gt half) + 8*(end3 gt half) + 4*(end2 gt half) + 2*(end1 gt half) + (end0 gt half)

* check that done sits at the supply, as its kit buffer drives it
let done_drop_mv = (end_supply_v - done_v)*1000
let done_high = abs(done_drop_mv) lt 50
echo "done_drop_mv = $&done_drop_mv"

* print the full scale only for a live circuit whose search finished
let fs = -iout_end*1e6
let live = (vref_v gt 0.05) and (vref_v lt 0.35) and (fs gt 50) and (fs lt 150)
if live and done_high
  echo "trim_code = $&code"
  echo "fs_ua = $&fs"
else
  echo "trim_search: no result, live $&live done $&done_v at supply $&end_supply_v full scale $&fs"
end
.endc
