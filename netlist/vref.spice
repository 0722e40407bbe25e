* Reference with start-up

.subckt vref vdd vss vref vbp tc2 tc1 tc0
xcore vdd vss vref vbp vg tc2 tc1 tc0 vref_core
xstartup vdd vss vbp vg vref_startup
.ends vref
