* Segmented 8-bit current-steering DAC

* one unit, steered to iout or to vdd
* Source 2/12.5 has 25 um2 of gate for about 0.9% current sigma at a quarter of dac's W/L,
* so its overdrive is dac's. Both sides of the pair carry a matched cascode on vtop, so the
* pair node d sits at vtop less a Vgs whichever side conducts.
.subckt dac8_unit iout vdd sel selb vbn vcas vtop vss
xsrc s vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=12.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 1/0.5 cascode runs 0.06 V of Vdsat at 0.39 uA
xcas d vcas s vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* minimum switches drop about 2 mV and keep the steered charge small
xon a sel d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff b selb d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtop iout vtop a vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdump vdd vtop b vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends dac8_unit

* thermometer segment, 16 units
.subckt dac8_segment iout vdd sel selb vbn vcas vtop vss
xu1 iout vdd sel selb vbn vcas vtop vss dac8_unit
xu2 iout vdd sel selb vbn vcas vtop vss dac8_unit
xu3 iout vdd sel selb vbn vcas vtop vss dac8_unit
xu4 iout vdd sel selb vbn vcas vtop vss dac8_unit
xu5 iout vdd sel selb vbn vcas vtop vss dac8_unit
xu6 iout vdd sel selb vbn vcas vtop vss dac8_unit
xu7 iout vdd sel selb vbn vcas vtop vss dac8_unit
xu8 iout vdd sel selb vbn vcas vtop vss dac8_unit
xu9 iout vdd sel selb vbn vcas vtop vss dac8_unit
xu10 iout vdd sel selb vbn vcas vtop vss dac8_unit
xu11 iout vdd sel selb vbn vcas vtop vss dac8_unit
xu12 iout vdd sel selb vbn vcas vtop vss dac8_unit
xu13 iout vdd sel selb vbn vcas vtop vss dac8_unit
xu14 iout vdd sel selb vbn vcas vtop vss dac8_unit
xu15 iout vdd sel selb vbn vcas vtop vss dac8_unit
xu16 iout vdd sel selb vbn vcas vtop vss dac8_unit
.ends dac8_segment

* complementary drivers
* sel passes two inverters and selb a pass gate and one inverter, so both edges arrive
* together. Each driver is the one-unit driver scaled by its units, so every switch turns
* at one delay.

* driver for 16 units
.subckt dac8_drive16 in sel selb vdd vss
* input inverter
xin inb in vss vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=14.02 ps=14.02
xip inb in vdd vdd sky130_fd_pr__pfet_01v8 w=13.44 l=0.15 ad=3.8976 as=3.8976 pd=27.46 ps=27.46
* pass gate
xtn inp vdd in vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=14.02 ps=14.02
xtp inp vss in vdd sky130_fd_pr__pfet_01v8 w=13.44 l=0.15 ad=3.8976 as=3.8976 pd=27.46 ps=27.46
* output inverters
xsn sel inb vss vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=14.02 ps=14.02
xsp sel inb vdd vdd sky130_fd_pr__pfet_01v8 w=13.44 l=0.15 ad=3.8976 as=3.8976 pd=27.46 ps=27.46
xbn selb inp vss vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=14.02 ps=14.02
xbp selb inp vdd vdd sky130_fd_pr__pfet_01v8 w=13.44 l=0.15 ad=3.8976 as=3.8976 pd=27.46 ps=27.46
.ends dac8_drive16

* driver for 8 units
.subckt dac8_drive8 in sel selb vdd vss
* input inverter
xin inb in vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xip inb in vdd vdd sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=14.02 ps=14.02
* pass gate
xtn inp vdd in vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xtp inp vss in vdd sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=14.02 ps=14.02
* output inverters
xsn sel inb vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xsp sel inb vdd vdd sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=14.02 ps=14.02
xbn selb inp vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xbp selb inp vdd vdd sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=14.02 ps=14.02
.ends dac8_drive8

* driver for 4 units
.subckt dac8_drive4 in sel selb vdd vss
* input inverter
xin inb in vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xip inb in vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
* pass gate
xtn inp vdd in vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xtp inp vss in vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
* output inverters
xsn sel inb vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xsp sel inb vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xbn selb inp vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xbp selb inp vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
.ends dac8_drive4

* driver for 2 units
.subckt dac8_drive2 in sel selb vdd vss
* input inverter
xin inb in vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xip inb in vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* pass gate
xtn inp vdd in vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtp inp vss in vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* output inverters
xsn sel inb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsp sel inb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xbn selb inp vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbp selb inp vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
.ends dac8_drive2

* driver for 1 unit
.subckt dac8_drive1 in sel selb vdd vss
* input inverter
xin inb in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xip inb in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* pass gate
xtn inp vdd in vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtp inp vss in vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* output inverters
xsn sel inb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsp sel inb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbn selb inp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbp selb inp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends dac8_drive1

.subckt dac8 vdd vss odac iout u14 u13 u12 u11 u10 u9 u8 u7 u6 u5 u4 u3 u2 u1 u0 b3 b2 b1 b0

* cascode bias
* The diode current runs down odac, vcas and vbn, as in dac. At ff_1v98_70C the lower drop
* holds the source 66 mV above Vdsat and the upper one the lower cascode 59 mV above.
xrtop odac vcas vss sky130_fd_pr__res_high_po w=0.69 l=24
xrbias vcas vbn vss sky130_fd_pr__res_high_po w=0.69 l=32

* bias diode, 36 units with the switch held on
* 36 units against pmirror8's 48 quarter units put 255 units at four times the replica.
xd1 vbn vdd vdd vss vbn vcas odac vss dac8_unit
xd2 vbn vdd vdd vss vbn vcas odac vss dac8_unit
xd3 vbn vdd vdd vss vbn vcas odac vss dac8_unit
xd4 vbn vdd vdd vss vbn vcas odac vss dac8_unit
xd5 vbn vdd vdd vss vbn vcas odac vss dac8_unit
xd6 vbn vdd vdd vss vbn vcas odac vss dac8_unit
xd7 vbn vdd vdd vss vbn vcas odac vss dac8_unit
xd8 vbn vdd vdd vss vbn vcas odac vss dac8_unit
xd9 vbn vdd vdd vss vbn vcas odac vss dac8_unit
xd10 vbn vdd vdd vss vbn vcas odac vss dac8_unit
xd11 vbn vdd vdd vss vbn vcas odac vss dac8_unit
xd12 vbn vdd vdd vss vbn vcas odac vss dac8_unit
xd13 vbn vdd vdd vss vbn vcas odac vss dac8_unit
xd14 vbn vdd vdd vss vbn vcas odac vss dac8_unit
xd15 vbn vdd vdd vss vbn vcas odac vss dac8_unit
xd16 vbn vdd vdd vss vbn vcas odac vss dac8_unit
xd17 vbn vdd vdd vss vbn vcas odac vss dac8_unit
xd18 vbn vdd vdd vss vbn vcas odac vss dac8_unit
xd19 vbn vdd vdd vss vbn vcas odac vss dac8_unit
xd20 vbn vdd vdd vss vbn vcas odac vss dac8_unit
xd21 vbn vdd vdd vss vbn vcas odac vss dac8_unit
xd22 vbn vdd vdd vss vbn vcas odac vss dac8_unit
xd23 vbn vdd vdd vss vbn vcas odac vss dac8_unit
xd24 vbn vdd vdd vss vbn vcas odac vss dac8_unit
xd25 vbn vdd vdd vss vbn vcas odac vss dac8_unit
xd26 vbn vdd vdd vss vbn vcas odac vss dac8_unit
xd27 vbn vdd vdd vss vbn vcas odac vss dac8_unit
xd28 vbn vdd vdd vss vbn vcas odac vss dac8_unit
xd29 vbn vdd vdd vss vbn vcas odac vss dac8_unit
xd30 vbn vdd vdd vss vbn vcas odac vss dac8_unit
xd31 vbn vdd vdd vss vbn vcas odac vss dac8_unit
xd32 vbn vdd vdd vss vbn vcas odac vss dac8_unit
xd33 vbn vdd vdd vss vbn vcas odac vss dac8_unit
xd34 vbn vdd vdd vss vbn vcas odac vss dac8_unit
xd35 vbn vdd vdd vss vbn vcas odac vss dac8_unit
xd36 vbn vdd vdd vss vbn vcas odac vss dac8_unit

* drivers
xdu14 u14 su14 sbu14 vdd vss dac8_drive16
xdu13 u13 su13 sbu13 vdd vss dac8_drive16
xdu12 u12 su12 sbu12 vdd vss dac8_drive16
xdu11 u11 su11 sbu11 vdd vss dac8_drive16
xdu10 u10 su10 sbu10 vdd vss dac8_drive16
xdu9 u9 su9 sbu9 vdd vss dac8_drive16
xdu8 u8 su8 sbu8 vdd vss dac8_drive16
xdu7 u7 su7 sbu7 vdd vss dac8_drive16
xdu6 u6 su6 sbu6 vdd vss dac8_drive16
xdu5 u5 su5 sbu5 vdd vss dac8_drive16
xdu4 u4 su4 sbu4 vdd vss dac8_drive16
xdu3 u3 su3 sbu3 vdd vss dac8_drive16
xdu2 u2 su2 sbu2 vdd vss dac8_drive16
xdu1 u1 su1 sbu1 vdd vss dac8_drive16
xdu0 u0 su0 sbu0 vdd vss dac8_drive16
xdb3 b3 sb3 sbb3 vdd vss dac8_drive8
xdb2 b2 sb2 sbb2 vdd vss dac8_drive4
xdb1 b1 sb1 sbb1 vdd vss dac8_drive2
xdb0 b0 sb0 sbb0 vdd vss dac8_drive1

* thermometer segments
xs14 iout vdd su14 sbu14 vbn vcas odac vss dac8_segment
xs13 iout vdd su13 sbu13 vbn vcas odac vss dac8_segment
xs12 iout vdd su12 sbu12 vbn vcas odac vss dac8_segment
xs11 iout vdd su11 sbu11 vbn vcas odac vss dac8_segment
xs10 iout vdd su10 sbu10 vbn vcas odac vss dac8_segment
xs9 iout vdd su9 sbu9 vbn vcas odac vss dac8_segment
xs8 iout vdd su8 sbu8 vbn vcas odac vss dac8_segment
xs7 iout vdd su7 sbu7 vbn vcas odac vss dac8_segment
xs6 iout vdd su6 sbu6 vbn vcas odac vss dac8_segment
xs5 iout vdd su5 sbu5 vbn vcas odac vss dac8_segment
xs4 iout vdd su4 sbu4 vbn vcas odac vss dac8_segment
xs3 iout vdd su3 sbu3 vbn vcas odac vss dac8_segment
xs2 iout vdd su2 sbu2 vbn vcas odac vss dac8_segment
xs1 iout vdd su1 sbu1 vbn vcas odac vss dac8_segment
xs0 iout vdd su0 sbu0 vbn vcas odac vss dac8_segment

* binary bit 3, 8 units
xb3_1 iout vdd sb3 sbb3 vbn vcas odac vss dac8_unit
xb3_2 iout vdd sb3 sbb3 vbn vcas odac vss dac8_unit
xb3_3 iout vdd sb3 sbb3 vbn vcas odac vss dac8_unit
xb3_4 iout vdd sb3 sbb3 vbn vcas odac vss dac8_unit
xb3_5 iout vdd sb3 sbb3 vbn vcas odac vss dac8_unit
xb3_6 iout vdd sb3 sbb3 vbn vcas odac vss dac8_unit
xb3_7 iout vdd sb3 sbb3 vbn vcas odac vss dac8_unit
xb3_8 iout vdd sb3 sbb3 vbn vcas odac vss dac8_unit

* binary bit 2, 4 units
xb2_1 iout vdd sb2 sbb2 vbn vcas odac vss dac8_unit
xb2_2 iout vdd sb2 sbb2 vbn vcas odac vss dac8_unit
xb2_3 iout vdd sb2 sbb2 vbn vcas odac vss dac8_unit
xb2_4 iout vdd sb2 sbb2 vbn vcas odac vss dac8_unit

* binary bit 1, 2 units
xb1_1 iout vdd sb1 sbb1 vbn vcas odac vss dac8_unit
xb1_2 iout vdd sb1 sbb1 vbn vcas odac vss dac8_unit

* binary bit 0, 1 unit
xb0_1 iout vdd sb0 sbb0 vbn vcas odac vss dac8_unit

* wire estimates
* The array holds 291 units in about 70 by 280 um. Select lines take 1.25 fF a unit they
* pass, so each driver still sees a load in proportion to its size.
cw_odac odac vss 120f
cw_vcas vcas vss 120f
cw_vbn vbn vss 120f
cw_iout iout vss 120f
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
