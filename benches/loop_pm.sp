* Niatrim V-to-I loop phase margin
.param trim_code=31 dac_code=63
.include benches/rep_pad.spice
.include benches/field_pins.spice
.include benches/loop_probe.spice
.end
