* Niatrim V-to-I loop phase margin, trim code 63
.param trim_code=63
.include benches/loop_probe.spice
.end
