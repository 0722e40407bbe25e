* Tester board

* supply ramp behind the tester's 1 ohm, full supply for operating points
vsupply supply 0 dc {vdd} pwl(0 0 10u {vdd})
rsupply supply vdd 1

.include benches/board_loads.spice
