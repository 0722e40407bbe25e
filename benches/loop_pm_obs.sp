* Niatrim V-to-I loop phase margin in obs mode
.param trim_code=31 dac_code=63
.include benches/obs_meter.spice
.include benches/field_code.spice
.include benches/loop_probe.spice
.end
