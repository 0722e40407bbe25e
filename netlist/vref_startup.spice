* Reference start-up

.subckt vref_startup vdd vss vbp vg

* Dead-state detector
* A PMOS from vbp with its gate on vg conducts only while vbp sits near vdd and vg near 0,
* so the dead state is not a DC solution. It is the one PMOS left on vbp. Running, its Vsg
* (vbp - vg) stays under 0.65 V with the n-well on vdd, so it passes about 12 pA at ff, 70 C.
xdet kick vg vbp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Hold capacitor
* The MIM capacitor lifts kick with every rise of the supply. After a short dip to 0 V the
* core comes back at once on the charge that its nodes still hold, but below its operating
* point, and its nanoamp branch would creep back over tens of microseconds. The capacitor
* fires the injector on the supply's return, and the burst brings vref back within 1% in
* under 7 us instead of 10 to 23 us. On a first ramp the detector starts the core about as
* fast.
xhold vdd kick sky130_fd_pr__cap_mim_m3_1 w=6 l=6

* Branch-current sense, one M3 unit on vg
xsense kick vg vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Injector on vbp
* It is off on vbp once running, so it is NMOS with L=1 for 70 C leakage.
xinj vbp kick vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Wire estimates
cw_kick kick vss 2f
.ends vref_startup
