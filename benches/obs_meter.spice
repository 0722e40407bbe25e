* Obs mode pins and meter

* obs high and replica off, so the obs switch puts fb on rep
vobs obs_src 0 {vdd}
robs obs_src obs 1k
rrep_en 0 rep_en 1k
rcmp_clk 0 cmp_clk 1k

* meter on rep, 32 kOhm disconnected
rmeter rep 0 10meg
cmeter rep 0 20p
