* Power-on reset after a 1 us dip to 0 V
.param dip_v=0 dip_us=1 edge_us=0.1
.include benches/por_board.spice
.include benches/por_dip.spice
.end
