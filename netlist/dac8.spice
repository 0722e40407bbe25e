* Segmented 8-bit current-steering DAC

* one unit, steered to the output or the dump line
* Source 2/12.5 has 25 um2 of gate for about 0.9% current sigma at a quarter of dac's W/L,
* so its overdrive is dac's. The two lines sit under matched shared cascodes, so the pair
* node d stays at the line voltage whichever side conducts.
.subckt dac8_unit out dump sel selb vbn vcas vss
xsrc s vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=12.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 1/0.5 cascode runs 0.06 V of Vdsat at 0.39 uA
xcas d vcas s vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* minimum switches drop about 2 mV and keep the steered charge small
xon out sel d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff dump selb d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends dac8_unit

* thermometer segment, 16 units
.subckt dac8_segment out dump sel selb vbn vcas vss
xu1 out dump sel selb vbn vcas vss dac8_unit
xu2 out dump sel selb vbn vcas vss dac8_unit
xu3 out dump sel selb vbn vcas vss dac8_unit
xu4 out dump sel selb vbn vcas vss dac8_unit
xu5 out dump sel selb vbn vcas vss dac8_unit
xu6 out dump sel selb vbn vcas vss dac8_unit
xu7 out dump sel selb vbn vcas vss dac8_unit
xu8 out dump sel selb vbn vcas vss dac8_unit
xu9 out dump sel selb vbn vcas vss dac8_unit
xu10 out dump sel selb vbn vcas vss dac8_unit
xu11 out dump sel selb vbn vcas vss dac8_unit
xu12 out dump sel selb vbn vcas vss dac8_unit
xu13 out dump sel selb vbn vcas vss dac8_unit
xu14 out dump sel selb vbn vcas vss dac8_unit
xu15 out dump sel selb vbn vcas vss dac8_unit
xu16 out dump sel selb vbn vcas vss dac8_unit
.ends dac8_segment

* complementary driver of a weight of units
* sel passes two inverters and selb a pass gate and one inverter, so both edges arrive
* together. Every device scales with the units driven, so every switch turns at one delay.
.subckt dac8_drive in sel selb vdd vss units=1
* input inverter
xin inb in vss vss sky130_fd_pr__nfet_01v8 w={0.42*units} l=0.15 ad={0.1218*units} as={0.1218*units} pd={0.84*units+0.58} ps={0.84*units+0.58}
xip inb in vdd vdd sky130_fd_pr__pfet_01v8 w={0.84*units} l=0.15 ad={0.2436*units} as={0.2436*units} pd={1.68*units+0.58} ps={1.68*units+0.58}
* pass gate
xtn inp vdd in vss sky130_fd_pr__nfet_01v8 w={0.42*units} l=0.15 ad={0.1218*units} as={0.1218*units} pd={0.84*units+0.58} ps={0.84*units+0.58}
xtp inp vss in vdd sky130_fd_pr__pfet_01v8 w={0.84*units} l=0.15 ad={0.2436*units} as={0.2436*units} pd={1.68*units+0.58} ps={1.68*units+0.58}
* output inverters
xsn sel inb vss vss sky130_fd_pr__nfet_01v8 w={0.42*units} l=0.15 ad={0.1218*units} as={0.1218*units} pd={0.84*units+0.58} ps={0.84*units+0.58}
xsp sel inb vdd vdd sky130_fd_pr__pfet_01v8 w={0.84*units} l=0.15 ad={0.2436*units} as={0.2436*units} pd={1.68*units+0.58} ps={1.68*units+0.58}
xbn selb inp vss vss sky130_fd_pr__nfet_01v8 w={0.42*units} l=0.15 ad={0.1218*units} as={0.1218*units} pd={0.84*units+0.58} ps={0.84*units+0.58}
xbp selb inp vdd vdd sky130_fd_pr__pfet_01v8 w={0.84*units} l=0.15 ad={0.2436*units} as={0.2436*units} pd={1.68*units+0.58} ps={1.68*units+0.58}
.ends dac8_drive

.subckt dac8 vdd vss odac iout u14 u13 u12 u11 u10 u9 u8 u7 u6 u5 u4 u3 u2 u1 u0 b3 b2 b1 b0

* cascode bias
* The diode current runs down odac, vcas and vbn, as in dac. At ff_1v98_70C the lower drop
* holds the source 66 mV above Vdsat and the upper one the lower cascode 59 mV above.
xrtop odac vcas vss sky130_fd_pr__res_high_po w=0.69 l=24
xrbias vcas vbn vss sky130_fd_pr__res_high_po w=0.69 l=32

* bias diode, 36 units with the switch held on
* 36 units against pmirror8's 48 quarter units put 255 units at four times the replica.
xd1 ndiode vdd vdd vss vbn vcas vss dac8_unit
xd2 ndiode vdd vdd vss vbn vcas vss dac8_unit
xd3 ndiode vdd vdd vss vbn vcas vss dac8_unit
xd4 ndiode vdd vdd vss vbn vcas vss dac8_unit
xd5 ndiode vdd vdd vss vbn vcas vss dac8_unit
xd6 ndiode vdd vdd vss vbn vcas vss dac8_unit
xd7 ndiode vdd vdd vss vbn vcas vss dac8_unit
xd8 ndiode vdd vdd vss vbn vcas vss dac8_unit
xd9 ndiode vdd vdd vss vbn vcas vss dac8_unit
xd10 ndiode vdd vdd vss vbn vcas vss dac8_unit
xd11 ndiode vdd vdd vss vbn vcas vss dac8_unit
xd12 ndiode vdd vdd vss vbn vcas vss dac8_unit
xd13 ndiode vdd vdd vss vbn vcas vss dac8_unit
xd14 ndiode vdd vdd vss vbn vcas vss dac8_unit
xd15 ndiode vdd vdd vss vbn vcas vss dac8_unit
xd16 ndiode vdd vdd vss vbn vcas vss dac8_unit
xd17 ndiode vdd vdd vss vbn vcas vss dac8_unit
xd18 ndiode vdd vdd vss vbn vcas vss dac8_unit
xd19 ndiode vdd vdd vss vbn vcas vss dac8_unit
xd20 ndiode vdd vdd vss vbn vcas vss dac8_unit
xd21 ndiode vdd vdd vss vbn vcas vss dac8_unit
xd22 ndiode vdd vdd vss vbn vcas vss dac8_unit
xd23 ndiode vdd vdd vss vbn vcas vss dac8_unit
xd24 ndiode vdd vdd vss vbn vcas vss dac8_unit
xd25 ndiode vdd vdd vss vbn vcas vss dac8_unit
xd26 ndiode vdd vdd vss vbn vcas vss dac8_unit
xd27 ndiode vdd vdd vss vbn vcas vss dac8_unit
xd28 ndiode vdd vdd vss vbn vcas vss dac8_unit
xd29 ndiode vdd vdd vss vbn vcas vss dac8_unit
xd30 ndiode vdd vdd vss vbn vcas vss dac8_unit
xd31 ndiode vdd vdd vss vbn vcas vss dac8_unit
xd32 ndiode vdd vdd vss vbn vcas vss dac8_unit
xd33 ndiode vdd vdd vss vbn vcas vss dac8_unit
xd34 ndiode vdd vdd vss vbn vcas vss dac8_unit
xd35 ndiode vdd vdd vss vbn vcas vss dac8_unit
xd36 ndiode vdd vdd vss vbn vcas vss dac8_unit

* diode cascode, 36 um at the array cascodes' 0.39 uA/um
xcdiode1 vbn odac ndiode vss sky130_fd_pr__nfet_01v8 w=18 l=0.5 ad=5.22 as=5.22 pd=36.58 ps=36.58
xcdiode2 vbn odac ndiode vss sky130_fd_pr__nfet_01v8 w=18 l=0.5 ad=5.22 as=5.22 pd=36.58 ps=36.58

* output and dump cascodes, shared by the 255 units
* Cascodes in each unit left the node between switch and cascode to float up on the idle
* side, and every unit turned on had to pull it down with its own 0.39 uA, about 9 fC at a
* segment carry. Shared lines carry current on both sides at any mid-scale code, so they
* hold within a few millivolts. 16 of 16/0.5 on each side, gates on odac.
xcout1 iout odac nout vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xcout2 iout odac nout vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xcout3 iout odac nout vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xcout4 iout odac nout vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xcout5 iout odac nout vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xcout6 iout odac nout vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xcout7 iout odac nout vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xcout8 iout odac nout vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xcout9 iout odac nout vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xcout10 iout odac nout vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xcout11 iout odac nout vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xcout12 iout odac nout vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xcout13 iout odac nout vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xcout14 iout odac nout vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xcout15 iout odac nout vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xcout16 iout odac nout vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xcdump1 vdd odac ndump vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xcdump2 vdd odac ndump vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xcdump3 vdd odac ndump vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xcdump4 vdd odac ndump vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xcdump5 vdd odac ndump vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xcdump6 vdd odac ndump vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xcdump7 vdd odac ndump vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xcdump8 vdd odac ndump vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xcdump9 vdd odac ndump vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xcdump10 vdd odac ndump vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xcdump11 vdd odac ndump vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xcdump12 vdd odac ndump vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xcdump13 vdd odac ndump vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xcdump14 vdd odac ndump vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xcdump15 vdd odac ndump vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xcdump16 vdd odac ndump vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58

* drivers
xdu14 u14 su14 sbu14 vdd vss dac8_drive units=16
xdu13 u13 su13 sbu13 vdd vss dac8_drive units=16
xdu12 u12 su12 sbu12 vdd vss dac8_drive units=16
xdu11 u11 su11 sbu11 vdd vss dac8_drive units=16
xdu10 u10 su10 sbu10 vdd vss dac8_drive units=16
xdu9 u9 su9 sbu9 vdd vss dac8_drive units=16
xdu8 u8 su8 sbu8 vdd vss dac8_drive units=16
xdu7 u7 su7 sbu7 vdd vss dac8_drive units=16
xdu6 u6 su6 sbu6 vdd vss dac8_drive units=16
xdu5 u5 su5 sbu5 vdd vss dac8_drive units=16
xdu4 u4 su4 sbu4 vdd vss dac8_drive units=16
xdu3 u3 su3 sbu3 vdd vss dac8_drive units=16
xdu2 u2 su2 sbu2 vdd vss dac8_drive units=16
xdu1 u1 su1 sbu1 vdd vss dac8_drive units=16
xdu0 u0 su0 sbu0 vdd vss dac8_drive units=16
xdb3 b3 sb3 sbb3 vdd vss dac8_drive units=8
xdb2 b2 sb2 sbb2 vdd vss dac8_drive units=4
xdb1 b1 sb1 sbb1 vdd vss dac8_drive units=2
xdb0 b0 sb0 sbb0 vdd vss dac8_drive units=1

* load dummies on the binary bits
* Each binary register output gets the rest of a 16-unit driver's input, so all 19 flops see
* one load and switch at one delay. The dummies' own lines drive nothing.
xlb3 b3 dsb3 dsbb3 vdd vss dac8_drive units=8
xlb2 b2 dsb2 dsbb2 vdd vss dac8_drive units=12
xlb1 b1 dsb1 dsbb1 vdd vss dac8_drive units=14
xlb0 b0 dsb0 dsbb0 vdd vss dac8_drive units=15

* thermometer segments
xs14 nout ndump su14 sbu14 vbn vcas vss dac8_segment
xs13 nout ndump su13 sbu13 vbn vcas vss dac8_segment
xs12 nout ndump su12 sbu12 vbn vcas vss dac8_segment
xs11 nout ndump su11 sbu11 vbn vcas vss dac8_segment
xs10 nout ndump su10 sbu10 vbn vcas vss dac8_segment
xs9 nout ndump su9 sbu9 vbn vcas vss dac8_segment
xs8 nout ndump su8 sbu8 vbn vcas vss dac8_segment
xs7 nout ndump su7 sbu7 vbn vcas vss dac8_segment
xs6 nout ndump su6 sbu6 vbn vcas vss dac8_segment
xs5 nout ndump su5 sbu5 vbn vcas vss dac8_segment
xs4 nout ndump su4 sbu4 vbn vcas vss dac8_segment
xs3 nout ndump su3 sbu3 vbn vcas vss dac8_segment
xs2 nout ndump su2 sbu2 vbn vcas vss dac8_segment
xs1 nout ndump su1 sbu1 vbn vcas vss dac8_segment
xs0 nout ndump su0 sbu0 vbn vcas vss dac8_segment

* binary bit 3, 8 units
xb3_1 nout ndump sb3 sbb3 vbn vcas vss dac8_unit
xb3_2 nout ndump sb3 sbb3 vbn vcas vss dac8_unit
xb3_3 nout ndump sb3 sbb3 vbn vcas vss dac8_unit
xb3_4 nout ndump sb3 sbb3 vbn vcas vss dac8_unit
xb3_5 nout ndump sb3 sbb3 vbn vcas vss dac8_unit
xb3_6 nout ndump sb3 sbb3 vbn vcas vss dac8_unit
xb3_7 nout ndump sb3 sbb3 vbn vcas vss dac8_unit
xb3_8 nout ndump sb3 sbb3 vbn vcas vss dac8_unit

* binary bit 2, 4 units
xb2_1 nout ndump sb2 sbb2 vbn vcas vss dac8_unit
xb2_2 nout ndump sb2 sbb2 vbn vcas vss dac8_unit
xb2_3 nout ndump sb2 sbb2 vbn vcas vss dac8_unit
xb2_4 nout ndump sb2 sbb2 vbn vcas vss dac8_unit

* binary bit 1, 2 units
xb1_1 nout ndump sb1 sbb1 vbn vcas vss dac8_unit
xb1_2 nout ndump sb1 sbb1 vbn vcas vss dac8_unit

* binary bit 0, 1 unit
xb0_1 nout ndump sb0 sbb0 vbn vcas vss dac8_unit

* wire estimates
* The array holds 291 units in about 70 by 280 um. Select lines take 1.25 fF a unit they
* pass, so each driver still sees a load in proportion to its size.
cw_odac odac vss 120f
cw_vcas vcas vss 120f
cw_vbn vbn vss 120f
cw_iout iout vss 120f
cw_nout nout vss 120f
cw_ndump ndump vss 120f
cw_su14 su14 vss 20f
cw_sbu14 sbu14 vss 20f
cw_su13 su13 vss 20f
cw_sbu13 sbu13 vss 20f
cw_su12 su12 vss 20f
cw_sbu12 sbu12 vss 20f
cw_su11 su11 vss 20f
cw_sbu11 sbu11 vss 20f
cw_su10 su10 vss 20f
cw_sbu10 sbu10 vss 20f
cw_su9 su9 vss 20f
cw_sbu9 sbu9 vss 20f
cw_su8 su8 vss 20f
cw_sbu8 sbu8 vss 20f
cw_su7 su7 vss 20f
cw_sbu7 sbu7 vss 20f
cw_su6 su6 vss 20f
cw_sbu6 sbu6 vss 20f
cw_su5 su5 vss 20f
cw_sbu5 sbu5 vss 20f
cw_su4 su4 vss 20f
cw_sbu4 sbu4 vss 20f
cw_su3 su3 vss 20f
cw_sbu3 sbu3 vss 20f
cw_su2 su2 vss 20f
cw_sbu2 sbu2 vss 20f
cw_su1 su1 vss 20f
cw_sbu1 sbu1 vss 20f
cw_su0 su0 vss 20f
cw_sbu0 sbu0 vss 20f
cw_sb3 sb3 vss 10f
cw_sbb3 sbb3 vss 10f
cw_sb2 sb2 vss 5f
cw_sbb2 sbb2 vss 5f
cw_sb1 sb1 vss 2.5f
cw_sbb1 sbb1 vss 2.5f
cw_sb0 sb0 vss 1.25f
cw_sbb0 sbb0 vss 1.25f
.ends dac8
