* Mirror and 8-bit DAC, fed as by the V-to-I

* supply
vsupply vdd 0 {vdd}

* reference current
* The bench source stands in for the V-to-I follower, with a 200 MOhm output resistance.
iref in 0 1.19u
rref in 0 200meg

* replica pad, disabled
* rep_en is held low through 1 kOhm, as in the field after the trim search.
venable enable_drive 0 0
renable enable_drive rep_en 1k
rpad orep 0 {rext}
cpad orep 0 10p

* blocks
xmirror vdd 0 in odac orep rep_en pmirror8
xdac vdd 0 odac iout u14 u13 u12 u11 u10 u9 u8 u7 u6 u5 u4 u3 u2 u1 u0 b3 b2 b1 b0 dac8
