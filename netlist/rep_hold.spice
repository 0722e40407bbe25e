* Replica hold capacitor

.subckt rep_hold rep vss

* ten sites of stacked MIM plates, 5.8 pF each
* Each 38 um site carries a plate on both MIM layers. Twenty plates keep about 49 pF at the
* low capacitor corner, so the strobe moves rep by under 0.8 mV with no tester probe on the
* pad. The 1.6 to 2.1 us time constant with the 32 kOhm pad leaves the 16 us settling of each
* search step.
xlower1 rep vss sky130_fd_pr__cap_mim_m3_1 w=38 l=38
xupper1 rep vss sky130_fd_pr__cap_mim_m3_2 w=38 l=38
xlower2 rep vss sky130_fd_pr__cap_mim_m3_1 w=38 l=38
xupper2 rep vss sky130_fd_pr__cap_mim_m3_2 w=38 l=38
xlower3 rep vss sky130_fd_pr__cap_mim_m3_1 w=38 l=38
xupper3 rep vss sky130_fd_pr__cap_mim_m3_2 w=38 l=38
xlower4 rep vss sky130_fd_pr__cap_mim_m3_1 w=38 l=38
xupper4 rep vss sky130_fd_pr__cap_mim_m3_2 w=38 l=38
xlower5 rep vss sky130_fd_pr__cap_mim_m3_1 w=38 l=38
xupper5 rep vss sky130_fd_pr__cap_mim_m3_2 w=38 l=38
xlower6 rep vss sky130_fd_pr__cap_mim_m3_1 w=38 l=38
xupper6 rep vss sky130_fd_pr__cap_mim_m3_2 w=38 l=38
xlower7 rep vss sky130_fd_pr__cap_mim_m3_1 w=38 l=38
xupper7 rep vss sky130_fd_pr__cap_mim_m3_2 w=38 l=38
xlower8 rep vss sky130_fd_pr__cap_mim_m3_1 w=38 l=38
xupper8 rep vss sky130_fd_pr__cap_mim_m3_2 w=38 l=38
xlower9 rep vss sky130_fd_pr__cap_mim_m3_1 w=38 l=38
xupper9 rep vss sky130_fd_pr__cap_mim_m3_2 w=38 l=38
xlower10 rep vss sky130_fd_pr__cap_mim_m3_1 w=38 l=38
xupper10 rep vss sky130_fd_pr__cap_mim_m3_2 w=38 l=38
.ends rep_hold
