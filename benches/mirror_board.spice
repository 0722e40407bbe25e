* Mirror and DAC board

* supply
vsupply vdd 0 {vdd}

* reference current
* The bench source stands in for the V-to-I follower, with a 200 MOhm output resistance.
iref in 0 1.19u
rref in 0 200meg

* output held at vout
* A 10 Ohm source resistance stands for the CML tail that holds iout.
vhold hold 0 {vout}
rhold hold iout 10

* blocks
xmirror vdd 0 in odac orep rep_en pmirror
xdac vdd 0 odac iout c5 c4 c3 c2 c1 c0 dac
