* Niatrim replica against DAC full scale
.include netlist/pmirror.spice
.include netlist/dac.spice
.include benches/mirror_board.spice

* replica held at the search threshold
* rep_en is high through 1 kOhm, as during a search, and the pad sits at vtrimref as the
* search ends with 32 kOhm on it.
venable enable_drive 0 {vdd}
renable enable_drive rep_en 1k
vreplica rep_hold 0 {vtrimref}
rreplica rep_hold orep 10

* code 63 from pins behind 1 kOhm
rc5 vdd c5 1k
rc4 vdd c4 1k
rc3 vdd c3 1k
rc2 vdd c2 1k
rc1 vdd c1 1k
rc0 vdd c0 1k

.control
save i(vhold) i(vreplica) v(in)
op

* report liveness
let ifs_ua = -i(vhold)*1e6
let irep_ua = i(vreplica)*1e6
let vin_v = v(in)
echo "ifs_ua = $&ifs_ua"
echo "irep_ua = $&irep_ua"
echo "vin_v = $&vin_v"

* print the ratio error only for a live mirror and DAC
let live = (ifs_ua gt 80) and (ifs_ua lt 120) and (irep_ua gt 20) and (irep_ua lt 30)
if live
  let rep_error_pct = (4*irep_ua/ifs_ua - 1)*100
  echo "rep_error_pct = $&rep_error_pct"
else
  echo "rep_match: dead mirror or DAC, no ratio error"
end
.endc
.end
