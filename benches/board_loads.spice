* Tester board loads

* CML tail held at vout
vload load 0 {vout}
rload iout load 50
cload iout 0 1p

* tester reference
vref_tester tref 0 {vtrimref}
rref_tester tref vtrimref 1k
cref_tester vtrimref 0 20p
