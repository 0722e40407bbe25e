* Niatrim8 start-up from a 10 us supply ramp
.param trim_code=31 dac_code=255 rst_level=1
.include netlist/vref.spice
.include netlist/niatrim8.spice
.include benches/board.spice
.include benches/rep_pad.spice
.include benches/field_pins8.spice

xtop vdd 0 iout code_load rst_n code7 code6 code5 code4 code3 code2 code1 code0
+ tc2 tc1 tc0 t5 t4 t3 t2 t1 t0 rep_en obs rep vtrimref cmp_clk cmp por_n niatrim8

.control
save v(xtop.xcore.vref) i(vload) v(vdd)

* ramp from zero and write the waveforms for the post script
* The code register holds no state in a DC solution, so the expectation is the record's
* last 20 us, 200 us after the limit, and the post script's live window rejects a dead
* reference. The 500 ns step limit is a hundredth of the settling that the row allows.
tran 20n 320u 0 500n
let iout_ua = -i(vload)*1e6
meas tran vref_tail avg v(xtop.xcore.vref) from=300u to=320u
meas tran iout_tail avg iout_ua from=300u to=320u
echo "vref_final_v = $&vref_tail"
echo "iout_final_ua = $&iout_tail"
set wr_singlescale
set wr_vecnames
wrdata startup_wave.txt v(xtop.xcore.vref) iout_ua
.endc
.end
