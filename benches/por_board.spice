* Power-on reset board
.include netlist/vref.spice

* fuse pins: TC code 3
rtc2 0 tc2 1k
rtc1 vdd tc1 1k
rtc0 vdd tc0 1k

* reference and reset cell
* The reset cell's supply runs through a 0 V meter so that its own current can be read.
xref vdd 0 vref vbp tc2 tc1 tc0 vref
vpor_meter vdd vdd_por 0
xpor vdd_por 0 vbp por_n por

* logic reset input
xload por_n 0 0 vdd vdd load_n sky130_fd_sc_hd__inv_1
cw_por_n por_n 0 5f
