* Niatrim8 V-to-I loop phase margin
* rst_n is held low, because the code register holds no state in a DC solution. Cleared, it
* steers every unit to vdd, and the mirror and the DAC's diode carry the same currents as at
* any code.
.param trim_code=31 dac_code=255 rst_level=0
.include netlist/vref.spice
.include netlist/niatrim8.spice
.include benches/board.spice
.include benches/rep_pad.spice
.include benches/field_pins8.spice

* analog top, opened between the OTA and the follower gate
vprobe gate_ota gate dc 0 ac 1
iprobe 0 gate_ota dc 0 ac 0
xtop vdd 0 iout code_load rst_n code7 code6 code5 code4 code3 code2 code1 code0
+ tc2 tc1 tc0 t5 t4 t3 t2 t1 t0 rep_en obs rep vtrimref cmp_clk cmp por_n gate_ota gate
+ niatrim8_open

.control
save v(xtop.vref) v(gate_ota) v(gate) i(vprobe) i(vsupply)

* check the operating point is live
* With every unit steered to vdd the supply carries the full scale and the bias currents,
* 68 to 155 uA and about 20 uA over the trim range, so 60 to 250 uA rejects a dead loop.
op
let vref_v = v(xtop.vref)
let idd_ua = -i(vsupply)*1e6
echo "vref_v = $&vref_v"
echo "idd_ua = $&idd_ua"
let live = (vref_v gt 0.05) and (vref_v lt 0.35) and (idd_ua gt 60) and (idd_ua lt 250)

.include benches/loop_ac.spice
.endc
.end
