* Niatrim V-to-I loop phase margin, trim code 0
.param trim_code=0 dac_code=63
.include benches/rep_pad.spice
.include benches/field_pins.spice
.include benches/loop_probe.spice
.end
