* 8-bit DAC board
.include benches/mirror8_dac8.spice

* decoder on kit gates
* The load pin's net is load_pin, because the tester board names the tail's node load.
xdecoder vdd 0 load_pin por_n rst_n code7 code6 code5 code4 code3 code2 code1 code0
+ u14 u13 u12 u11 u10 u9 u8 u7 u6 u5 u4 u3 u2 u1 u0 b3 b2 b1 b0 dac8_decoder
