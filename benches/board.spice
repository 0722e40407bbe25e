* Tester board

* supply ramp behind the tester's 1 ohm, full supply for operating points
vsupply supply 0 dc {vdd} pwl(0 0 10u {vdd})
rsupply supply vdd 1

* CML tail held at vout
vload load 0 {vout}
rload iout load 50
cload iout 0 1p

* tester reference
vref_tester tref 0 {vtrimref}
rref_tester tref vtrimref 1k
cref_tester vtrimref 0 20p
