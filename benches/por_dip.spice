* Supply dip after release
* The supply comes up in 10 us, the reset releases, and at 150 us the supply dips to
* dip_v for dip_us with edges of edge_us.
vsupply supply 0 pwl(0 0 10u {vdd} 150u {vdd} {150u+edge_us*1u} {dip_v} {150u+(edge_us+dip_us)*1u} {dip_v} {150u+(2*edge_us+dip_us)*1u} {vdd})
rsupply supply vdd 1

.tran 20n 400u
.save v(vdd) v(por_n) v(vref)

* release after the ramp
.meas tran t_release when v(por_n)='vdd/2' rise=1
.meas tran release_us param='(t_release-10u)*1e6'

* release after the dip, counted from the supply's return
.meas tran t_back when v(por_n)='vdd/2' rise=1 from=150u
.meas tran hold_us param='t_back*1e6-150-2*edge_us-dip_us'
.meas tran hold_ratio param='hold_us/release_us'
