* V-to-I loop probe board
.include netlist/vref.spice
.include netlist/niatrim.spice
.include benches/board.spice

* analog top, opened between the OTA and the follower gate
* The 0 V source and the injection current form Tian's loop probe, which leaves the
* operating point untouched and needs no ideal inductor.
vprobe gate_ota gate dc 0 ac 1
iprobe 0 gate_ota dc 0 ac 0
xtop vdd 0 iout c5 c4 c3 c2 c1 c0 tc2 tc1 tc0 t5 t4 t3 t2 t1 t0
+ rep_en obs rep vtrimref cmp_clk cmp por_n gate_ota gate niatrim_open

.control
save v(xtop.vref) v(gate_ota) v(gate) i(vprobe) i(vload)

* check the operating point is live
op
let vref_v = v(xtop.vref)
let iout_ua = -i(vload)*1e6
echo "vref_v = $&vref_v"
echo "iout_ua = $&iout_ua"
* Over the trim range the full scale spans 68 to 155 uA at the corners and crossings. The
* window of 50 to 200 uA covers that and still rejects a dead loop or a gate railed at vdd.
let live = (vref_v gt 0.05) and (vref_v lt 0.35) and (iout_ua gt 50) and (iout_ua lt 200)

.include benches/loop_ac.spice
.endc
