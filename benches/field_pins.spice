* Field pins

* fuse pins: code 63, TC code 3, trim code 31
rc5 vdd c5 1k
rc4 vdd c4 1k
rc3 vdd c3 1k
rc2 vdd c2 1k
rc1 vdd c1 1k
rc0 vdd c0 1k
rtc2 0 tc2 1k
rtc1 vdd tc1 1k
rtc0 vdd tc0 1k
rt5 0 t5 1k
rt4 vdd t4 1k
rt3 vdd t3 1k
rt2 vdd t2 1k
rt1 vdd t1 1k
rt0 vdd t0 1k

* logic idle: trim code forced, replica off, obs off, comparator not strobed
rrep_en 0 rep_en 1k
robs 0 obs 1k
rcmp_clk 0 cmp_clk 1k
