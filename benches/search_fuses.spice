* Trim search fuse pins

* TC code 3, trim_in 21
rtc2 0 tc2 1k
rtc1 vdd tc1 1k
rtc0 vdd tc0 1k
rtrim_in5 0 trim_in5 1k
rtrim_in4 vdd trim_in4 1k
rtrim_in3 0 trim_in3 1k
rtrim_in2 vdd trim_in2 1k
rtrim_in1 0 trim_in1 1k
rtrim_in0 vdd trim_in0 1k
