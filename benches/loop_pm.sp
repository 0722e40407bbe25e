* Niatrim V-to-I loop phase margin
.param trim_code=31
.include benches/loop_probe.spice
.end
