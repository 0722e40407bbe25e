* Mirror and 8-bit DAC board
.include benches/mirror8_dac8.spice

* output held at vout
* A 10 Ohm source resistance stands for the CML tail that holds iout.
vhold hold 0 {vout}
rhold hold iout 10

* code pins, each behind 500 Ohm, about a kit buffer's drive
ru14 drive_u14 u14 500
ru13 drive_u13 u13 500
ru12 drive_u12 u12 500
ru11 drive_u11 u11 500
ru10 drive_u10 u10 500
ru9 drive_u9 u9 500
ru8 drive_u8 u8 500
ru7 drive_u7 u7 500
ru6 drive_u6 u6 500
ru5 drive_u5 u5 500
ru4 drive_u4 u4 500
ru3 drive_u3 u3 500
ru2 drive_u2 u2 500
ru1 drive_u1 u1 500
ru0 drive_u0 u0 500
rb3 drive_b3 b3 500
rb2 drive_b2 b2 500
rb1 drive_b1 b1 500
rb0 drive_b0 b0 500
