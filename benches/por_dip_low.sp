* Power-on reset after a 20 us dip to 0.7 V
.param dip_v=0.7 dip_us=20 edge_us=1
.include benches/por_board.spice
.include benches/por_dip.spice
.end
