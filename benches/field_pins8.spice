* Field pins, 8-bit mode
.include benches/field_code8.spice

* logic idle: trim code forced, replica off, obs off, comparator not strobed
rrep_en 0 rep_en 1k
robs 0 obs 1k
rcmp_clk 0 cmp_clk 1k
