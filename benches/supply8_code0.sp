* Niatrim8 supply current, code 0, replica off
.param trim_code=31 dac_code=0
.include benches/supply8.spice
.end
