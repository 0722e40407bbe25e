* Niatrim V-to-I loop phase margin, trim code 0
.param trim_code=0
.include benches/loop_probe.spice
.end
