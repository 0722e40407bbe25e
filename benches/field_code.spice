* Field code pins

* DAC code pins, each at vdd or 0 by its bit of dac_code
ec5 c5_level 0 vdd 0 {floor(dac_code/32) - 2*floor(dac_code/64)}
ec4 c4_level 0 vdd 0 {floor(dac_code/16) - 2*floor(dac_code/32)}
ec3 c3_level 0 vdd 0 {floor(dac_code/8) - 2*floor(dac_code/16)}
ec2 c2_level 0 vdd 0 {floor(dac_code/4) - 2*floor(dac_code/8)}
ec1 c1_level 0 vdd 0 {floor(dac_code/2) - 2*floor(dac_code/4)}
ec0 c0_level 0 vdd 0 {floor(dac_code/1) - 2*floor(dac_code/2)}
rc5 c5_level c5 1k
rc4 c4_level c4 1k
rc3 c3_level c3 1k
rc2 c2_level c2 1k
rc1 c1_level c1 1k
rc0 c0_level c0 1k

* fuse pins
.include benches/fuse_pins.spice
