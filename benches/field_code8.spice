* Field code pins, 8-bit mode

* DAC code pins, each at vdd or 0 by its bit of dac_code
ecode7 code7_level 0 vdd 0 {floor(dac_code/128) - 2*floor(dac_code/256)}
ecode6 code6_level 0 vdd 0 {floor(dac_code/64) - 2*floor(dac_code/128)}
ecode5 code5_level 0 vdd 0 {floor(dac_code/32) - 2*floor(dac_code/64)}
ecode4 code4_level 0 vdd 0 {floor(dac_code/16) - 2*floor(dac_code/32)}
ecode3 code3_level 0 vdd 0 {floor(dac_code/8) - 2*floor(dac_code/16)}
ecode2 code2_level 0 vdd 0 {floor(dac_code/4) - 2*floor(dac_code/8)}
ecode1 code1_level 0 vdd 0 {floor(dac_code/2) - 2*floor(dac_code/4)}
ecode0 code0_level 0 vdd 0 {floor(dac_code/1) - 2*floor(dac_code/2)}
rcode7 code7_level code7 1k
rcode6 code6_level code6 1k
rcode5 code5_level code5 1k
rcode4 code4_level code4 1k
rcode3 code3_level code3 1k
rcode2 code2_level code2 1k
rcode1 code1_level code1 1k
rcode0 code0_level code0 1k

* one code load through 50 Ohm with 2 ns edges, 30 us after the supply ramp
* The register is cleared until the reset releases, at most 15.1 us after the ramp's end
* (por_release), so the host loads the code once after that.
vload_clk load_src 0 pwl(0 0 40u 0 40.002u {vdd} 40.5u {vdd} 40.502u 0)
rload_clk load_src code_load 50

* rst_n at rst_level through 1 kOhm
erst rst_level_node 0 vdd 0 {rst_level}
rrst rst_level_node rst_n 1k

* fuse pins
.include benches/fuse_pins.spice
