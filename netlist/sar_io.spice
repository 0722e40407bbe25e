* Trim logic with bridges and output buffers

.subckt sar_io vdd vss clk rst_n por_n start cmp trim_in5 trim_in4 trim_in3 trim_in2 trim_in1 trim_in0
+ t5 t4 t3 t2 t1 t0 rep_en cmp_clk done trim5 trim4 trim3 trim2 trim1 trim0

* input bridges
* The threshold sits at 0.8 V, half of the lowest supply, with no undefined band to avoid
* unknown states reaching the two-state model.
aclk [clk rst_n por_n start cmp trim_in5 trim_in4 trim_in3 trim_in2 trim_in1 trim_in0]
+ [dclk drst_n dpor_n dstart dcmp dtrim_in5 dtrim_in4 dtrim_in3 dtrim_in2 dtrim_in1 dtrim_in0] sar_in
.model sar_in adc_bridge(in_low=0.8 in_high=0.8 rise_delay=100p fall_delay=100p)

* logic, din and dout listed from the top bit down
* The deck gives the sar_logic model, the product's library or a bench's own build.
asearch [dclk drst_n dpor_n dstart dcmp dtrim_in5 dtrim_in4 dtrim_in3 dtrim_in2 dtrim_in1 dtrim_in0]
+ [dt5 dt4 dt3 dt2 dt1 dt0 drep_en dcmp_clk ddone dtrim5 dtrim4 dtrim3 dtrim2 dtrim1 dtrim0] sar_logic

* output bridges
* Bridge levels are fixed at 0 and 1.8 V. The kit buffers restore the levels to vdd, and
* 1.8 V keeps their input PMOS off over the whole 1.62 to 1.98 V range.
aout [dt5 dt4 dt3 dt2 dt1 dt0 drep_en dcmp_clk]
+ [at5 at4 at3 at2 at1 at0 arep_en acmp_clk] sar_out
aflag [ddone dtrim5 dtrim4 dtrim3 dtrim2 dtrim1 dtrim0]
+ [adone atrim5 atrim4 atrim3 atrim2 atrim1 atrim0] sar_out
.model sar_out dac_bridge(out_low=0 out_high=1.8 out_undef=0.9 t_rise=1n t_fall=1n)

* drivers into the analog
xbuf5 at5 vss vss vdd vdd t5 sky130_fd_sc_hd__buf_2
xbuf4 at4 vss vss vdd vdd t4 sky130_fd_sc_hd__buf_2
xbuf3 at3 vss vss vdd vdd t3 sky130_fd_sc_hd__buf_2
xbuf2 at2 vss vss vdd vdd t2 sky130_fd_sc_hd__buf_2
xbuf1 at1 vss vss vdd vdd t1 sky130_fd_sc_hd__buf_2
xbuf0 at0 vss vss vdd vdd t0 sky130_fd_sc_hd__buf_2
xbufrep arep_en vss vss vdd vdd rep_en sky130_fd_sc_hd__buf_2
xbufclk acmp_clk vss vss vdd vdd cmp_clk sky130_fd_sc_hd__buf_2

* drivers of the output pins
xbufdone adone vss vss vdd vdd done sky130_fd_sc_hd__buf_2
xbuftrim5 atrim5 vss vss vdd vdd trim5 sky130_fd_sc_hd__buf_2
xbuftrim4 atrim4 vss vss vdd vdd trim4 sky130_fd_sc_hd__buf_2
xbuftrim3 atrim3 vss vss vdd vdd trim3 sky130_fd_sc_hd__buf_2
xbuftrim2 atrim2 vss vss vdd vdd trim2 sky130_fd_sc_hd__buf_2
xbuftrim1 atrim1 vss vss vdd vdd trim1 sky130_fd_sc_hd__buf_2
xbuftrim0 atrim0 vss vss vdd vdd trim0 sky130_fd_sc_hd__buf_2

* wire estimates
cw_cmp_clk cmp_clk vss 20f
cw_rep_en rep_en vss 20f
.ends sar_io
