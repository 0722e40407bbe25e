* Fuse pins

* TC code 3
rtc2 0 tc2 1k
rtc1 vdd tc1 1k
rtc0 vdd tc0 1k

* trim pins, each at vdd or 0 by its bit of trim_code
et5 t5_level 0 vdd 0 {floor(trim_code/32) - 2*floor(trim_code/64)}
et4 t4_level 0 vdd 0 {floor(trim_code/16) - 2*floor(trim_code/32)}
et3 t3_level 0 vdd 0 {floor(trim_code/8) - 2*floor(trim_code/16)}
et2 t2_level 0 vdd 0 {floor(trim_code/4) - 2*floor(trim_code/8)}
et1 t1_level 0 vdd 0 {floor(trim_code/2) - 2*floor(trim_code/4)}
et0 t0_level 0 vdd 0 {floor(trim_code/1) - 2*floor(trim_code/2)}
rt5 t5_level t5 1k
rt4 t4_level t4 1k
rt3 t3_level t3 1k
rt2 t2_level t2 1k
rt1 t1_level t1 1k
rt0 t0_level t0 1k
