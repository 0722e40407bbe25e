* Trim search pins and logic

* fuse pins
.include benches/search_fuses.spice

* trim logic
xlogic vdd 0 clk rst_n por_n start cmp trim_in5 trim_in4 trim_in3 trim_in2 trim_in1 trim_in0
+ t5 t4 t3 t2 t1 t0 rep_en cmp_clk done trim5 trim4 trim3 trim2 trim1 trim0 sar_io
