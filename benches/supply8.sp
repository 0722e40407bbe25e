* Niatrim8 supply current, code 255, replica off
.param trim_code=31 dac_code=255
.include benches/supply8.spice
.end
