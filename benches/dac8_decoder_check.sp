* 8-bit decoder on kit gates, codes on load and clears with load idle

* supply behind the tester's 1 ohm
vsupply supply 0 dc {vdd}
rsupply supply vdd 1

* code pins through 50 ohm with 2 ns edges, one code a microsecond
* Codes 127, 128, 127, 255, 90, 165, 0 and 255 from 1 us; 255 is then held to the end.
vcode7 code7_src 0 pwl(0 0 2u 0 2.002u {vdd} 3u {vdd} 3.002u 0 4u 0 4.002u {vdd} 5u {vdd} 5.002u 0 6u 0 6.002u {vdd} 7u {vdd} 7.002u 0 8u 0 8.002u {vdd})
vcode6 code6_src 0 pwl(0 0 1u 0 1.002u {vdd} 2u {vdd} 2.002u 0 3u 0 3.002u {vdd} 6u {vdd} 6.002u 0 8u 0 8.002u {vdd})
vcode5 code5_src 0 pwl(0 0 1u 0 1.002u {vdd} 2u {vdd} 2.002u 0 3u 0 3.002u {vdd} 5u {vdd} 5.002u 0 6u 0 6.002u {vdd} 7u {vdd} 7.002u 0 8u 0 8.002u {vdd})
vcode4 code4_src 0 pwl(0 0 1u 0 1.002u {vdd} 2u {vdd} 2.002u 0 3u 0 3.002u {vdd} 6u {vdd} 6.002u 0 8u 0 8.002u {vdd})
vcode3 code3_src 0 pwl(0 0 1u 0 1.002u {vdd} 2u {vdd} 2.002u 0 3u 0 3.002u {vdd} 6u {vdd} 6.002u 0 8u 0 8.002u {vdd})
vcode2 code2_src 0 pwl(0 0 1u 0 1.002u {vdd} 2u {vdd} 2.002u 0 3u 0 3.002u {vdd} 5u {vdd} 5.002u 0 6u 0 6.002u {vdd} 7u {vdd} 7.002u 0 8u 0 8.002u {vdd})
vcode1 code1_src 0 pwl(0 0 1u 0 1.002u {vdd} 2u {vdd} 2.002u 0 3u 0 3.002u {vdd} 6u {vdd} 6.002u 0 8u 0 8.002u {vdd})
vcode0 code0_src 0 pwl(0 0 1u 0 1.002u {vdd} 2u {vdd} 2.002u 0 3u 0 3.002u {vdd} 5u {vdd} 5.002u 0 6u 0 6.002u {vdd} 7u {vdd} 7.002u 0 8u 0 8.002u {vdd})
rcode7 code7_src code7 50
rcode6 code6_src code6 50
rcode5 code5_src code5 50
rcode4 code4_src code4 50
rcode3 code3_src code3 50
rcode2 code2_src code2 50
rcode1 code1_src code1 50
rcode0 code0_src code0 50

* load pulses of 100 ns, 0.5 us into each code, then none from 9 to 11.5 us
vload load_src 0 pwl(0 0 1.5u 0 1.502u {vdd} 1.6u {vdd} 1.602u 0
+ 2.5u 0 2.502u {vdd} 2.6u {vdd} 2.602u 0 3.5u 0 3.502u {vdd} 3.6u {vdd} 3.602u 0
+ 4.5u 0 4.502u {vdd} 4.6u {vdd} 4.602u 0 5.5u 0 5.502u {vdd} 5.6u {vdd} 5.602u 0
+ 6.5u 0 6.502u {vdd} 6.6u {vdd} 6.602u 0 7.5u 0 7.502u {vdd} 7.6u {vdd} 7.602u 0
+ 8.5u 0 8.502u {vdd} 8.6u {vdd} 8.602u 0 11.5u 0 11.502u {vdd} 11.6u {vdd} 11.602u 0)
rload load_src load 50

* por_n low at the start and from 9.2 to 9.6 us, rst_n low from 12.2 to 12.6 us
vpor por_src 0 pwl(0 0 0.5u 0 0.502u {vdd} 9.2u {vdd} 9.202u 0 9.6u 0 9.602u {vdd})
rpor por_src por_n 1k
vrst rst_src 0 pwl(0 {vdd} 12.2u {vdd} 12.202u 0 12.6u 0 12.602u {vdd})
rrst rst_src rst_n 1k

* decoder and the switch drivers' inputs
xdec vdd 0 load por_n rst_n code7 code6 code5 code4 code3 code2 code1 code0
+ u14 u13 u12 u11 u10 u9 u8 u7 u6 u5 u4 u3 u2 u1 u0 b3 b2 b1 b0 dac8_decoder
cu14 u14 0 5f
cu13 u13 0 5f
cu12 u12 0 5f
cu11 u11 0 5f
cu10 u10 0 5f
cu9 u9 0 5f
cu8 u8 0 5f
cu7 u7 0 5f
cu6 u6 0 5f
cu5 u5 0 5f
cu4 u4 0 5f
cu3 u3 0 5f
cu2 u2 0 5f
cu1 u1 0 5f
cu0 u0 0 5f
cb3 b3 0 5f
cb2 b2 0 5f
cb1 b1 0 5f
cb0 b0 0 5f

.control
save v(vdd) v(u14) v(u13) v(u12) v(u11) v(u10) v(u9) v(u8) v(u7) v(u6) v(u5) v(u4) v(u3) v(u2) v(u1) v(u0) v(b3) v(b2) v(b1) v(b0)
tran 2n 13u

* check times and the codes expected there
* The checks at 9.5 and 10.5 us fall in and after the por_n pulse, and the one at 12.5 us in
* the rst_n pulse, with load idle since 8.6 and 11.6 us.
compose check_times values 1.9u 2.9u 3.9u 4.9u 5.9u 6.9u 7.9u 8.9u 9.5u 10.5u 11.9u 12.5u
compose check_codes values 127 128 127 255 90 165 0 255 0 0 255 0

* count outputs on the wrong side of half the supply
meas tran supply_v find v(vdd) at=1u
let half = supply_v/2
let errors = 0
let index = 0
while index < length(check_times)
  let check_time = check_times[index]
  let code = check_codes[index]
  let segments = floor(code/16)
  foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
    meas tran level find v(u$k) at=$&check_time
    let errors = errors + ((level gt half) ne (segments gt $k))
  end
  foreach j 0 1 2 3
    meas tran level find v(b$j) at=$&check_time
    let bit = floor(code/(2^$j)) - 2*floor(code/(2^($j+1)))
    let errors = errors + ((level gt half) ne bit)
  end
  let index = index + 1
end
echo "decoder_errors = $&errors"
.endc

.end
