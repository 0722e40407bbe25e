* Power-on reset

.subckt por vdd vss vbp por_n

* Branch-current copy
* One copy unit of the reference's PMOS, so the comparator sinks nothing until the
* reference is live.
xmirror nb vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiode nb nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Supply comparator
* Two long PMOS in series pass the branch current near 1.35 V, where the reference still
* runs at full current, so the falling trip sits above the reference's own stop level.
xpull1 pm vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpull2 ok vss pm vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsink ok nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Hysteresis
* About a third more sink while the supply is low lifts the rising trip by some 80 mV.
xhyst ok nb hleg vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhsw hleg low vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Low-supply flag
xlowp low ok vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlown low ok vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Delay
* The wide copy on vbp conducts only once the reference is live, so it acts as a switch. The
* three long PMOS then set the charging current from the supply itself.
xcharge feed vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xlimit1 lim1 vss feed vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlimit2 lim2 vss lim1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlimit3 count vss lim2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xclear count low vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdelay count vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* Dip detector
* A fast supply dip leaves count above vdd, where neither the reference nor the comparator
* still runs. The low-Vt PMOS in its own well on count then lifts dip from count's own
* charge, and the clear empties count. The leak's gate is vbp, which the dip pulls to about
* 0 V, so dip holds through the low part and drains once the supply is back.
xdetect dip vdd count count sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdipclr count dip vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdipleak dip vbp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Output
* The MIM plate to vdd holds held at the supply through the first few hundred mV of a ramp,
* before either MOS conducts. The low-Vt PMOS takes over from there.
xoutp held count vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xholdup vdd held sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xoutn held count vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdrive held vss vss vdd vdd por_n sky130_fd_sc_hd__inv_1

* Wire estimates
cw_ok ok vss 2f
cw_low low vss 2f
cw_nb nb vss 2f
cw_held held vss 2f
cw_count count vss 2f
cw_dip dip vss 2f
.ends por
