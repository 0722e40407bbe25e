* Two-threshold reference core

.subckt vref_core vdd vss vref vbp vg tc2 tc1 tc0

* PMOS mirror and bias copy
* Other blocks copy the branch current with this exact unit on vbp, so never resize it.
xm5 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm4 vg vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm6 vgate2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* M3, two nfet_01v8 units
* W=2 keeps the narrow-width shift of Vth small, and two units keep M3 in weak inversion.
xm3a vg vg vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm3b vg vg vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* M1, nine fixed nfet_01v8_lvt units
* With the fingers below, M1/M3 spans K = 4.5 to 8 (codes 0 to 7). Code 3 (K = 6) is the
* flattest at all three corners, with the zero-TC point near K = 5.8 at tt.
xm1a drain1 vg vref vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm1b drain1 vg vref vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm1c drain1 vg vref vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm1d drain1 vg vref vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm1e drain1 vg vref vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm1f drain1 vg vref vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm1g drain1 vg vref vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm1h drain1 vg vref vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm1i drain1 vg vref vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* TC fingers, 1, 2 and 4 units
xf0a drain1 fg0 vref vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xf1a drain1 fg1 vref vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xf1b drain1 fg1 vref vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xf2a drain1 fg2 vref vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xf2b drain1 fg2 vref vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xf2c drain1 fg2 vref vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xf2d drain1 fg2 vref vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* M1 cascode, four lvt fingers of 5/1
* vbp follows vdd, and M1's DIBL turned that into 5%/V of Vref. The cascode holds drain1
* near 0.31 V, 0.17 V above vref, and needs a wide lvt device to fit under vbp at ss, 0 C.
xmc1a vbp vcasc drain1 vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmc1b vbp vcasc drain1 vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmc1c vbp vcasc drain1 vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmc1d vbp vcasc drain1 vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* Bias stack, two diodes under the M6 copy
* D1 sets the cascode gate and D1 plus D2 the gate of M2, both free of vdd. D2 is wider than
* D1 to leave M6 0.14 V at ss, 1.62 V, 0 C.
xd2 vgate2 vgate2 vcasc vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd1 vcasc vcasc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Finger gate switches
* Each finger gate goes to vg or to vss, so no switch sits in the branch current. The pass
* devices are off on vg when their bit is low, so they are NMOS with L=1 for 70 C leakage.
xs0on vg tc0 fg0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs0off fg0 tc0n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs1on vg tc1 fg1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs1off fg1 tc1n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs2on vg tc2 fg2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs2off fg2 tc2n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Code inverters
xi0p tc0n tc0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xi0n tc0n tc0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi1p tc1n tc1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xi1n tc1n tc1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi2p tc2n tc2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xi2n tc2n tc2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* M2, ten nfet_01v8 in series with their gates on vgate2
* M2 works as a triode resistor and sets I = Vref/R (about 62 nA at tt). Its gate is on the
* bias stack, because on vdd it moved Vref 2.5%/V. A gate on vg would leave the current
* undefined while M1 and M3 stay in weak inversion. L=16 avoids a kit bin with a negative
* pclm at ss for W=0.42 L=20.
xm2a vref vgate2 m2n1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm2b m2n1 vgate2 m2n2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm2c m2n2 vgate2 m2n3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm2d m2n3 vgate2 m2n4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm2e m2n4 vgate2 m2n5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm2f m2n5 vgate2 m2n6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm2g m2n6 vgate2 m2n7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm2h m2n7 vgate2 m2n8 vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm2i m2n8 vgate2 m2n9 vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm2j m2n9 vgate2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends vref_core
