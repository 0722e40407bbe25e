* Niatrim supply current, full-scale code, replica off
.param trim_code=31 dac_code=63
.include benches/supply.spice
.end
