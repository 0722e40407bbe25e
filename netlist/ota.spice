* Two-stage Miller OTA

.subckt ota vdd vss inp inn out vbp obs

* tail, four vbp units
xtail1 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail2 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail3 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail4 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input pair, three fb fingers against two on vref
* The pair bulk is tied to the tail in its own n-well, so Vsg drops by the body effect and
* the tail keeps headroom with the input near 0.16 V at ss and 0 C. The third fb finger
* gives the weak-inversion pair an offset near n VT ln(3/2), 23 mV at tt and 27 C rising
* 54 uV/C on average over 0 to 70 C, so fb rises with temperature and cancels most of the
* string's TC in the full scale.
xinpa d2 inp tail tail sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xinpb d2 inp tail tail sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xinna d1 inn tail tail sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xinnb d1 inn tail tail sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xinnc d1 drift tail tail sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* drift finger switch
* obs ties the third finger's gate to vdd, so fb equals vref while the tester reads it on
* rep and picks the flattest TC code. Gate switching keeps the switch out of the pair's
* current. Both devices are off on fb in one state, so they are long for leakage.
xdpass inn obs_b drift vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdoff drift obs_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xobsp obs_b obs vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xobsn obs_b obs vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* mirror load, long for matching
xload1 d1 d1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload2 d2 d1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* second stage
* Four load units against eight vbp units give each NMOS the first stage's current density,
* so the stage adds no systematic offset.
xcs1 out d2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcs2 out d2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcs3 out d2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcs4 out d2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrc1 out vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrc2 out vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrc3 out vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrc4 out vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrc5 out vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrc6 out vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrc7 out vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrc8 out vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Miller compensation with series resistor
* Rz is about a fifth of 1/gm2, so the right-half-plane zero only moves out, to about eight
* times the unity-gain frequency. The phase margin comes from pole splitting by Cc alone.
xcc cz out sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xrz d2 cz vss sky130_fd_pr__res_high_po w=0.69 l=40

* wire estimates
cw_d2 d2 vss 5f
cw_out out vss 10f
cw_tail tail vss 5f
cw_drift drift vss 2f
.ends ota
