* Mirror ratios of the DAC and replica copies
.include netlist/pmirror.spice

* supply
vsupply vdd 0 {vdd}

* reference current
* The bench source stands in for the V-to-I follower, with a 200 MOhm output resistance.
* vmeter reads the input branch current.
vmeter in in_meter 0
iref in_meter 0 1.19u
rref in_meter 0 200meg

* DAC copy held at the bias diode's voltage
* The DAC's bias diode holds odac at 0.96 V at tt, 1.01 V at ss and 0.89 V at ff with
* 14.3 uA (mirror_board at code 63), so one fixed 0.95 V sits within 65 mV of every corner.
vdac dac_hold 0 0.95
rdac dac_hold odac 10

* replica held at the search threshold with rep_en high
venable enable_drive 0 {vdd}
renable enable_drive rep_en 1k
vreplica rep_hold 0 {vtrimref}
rreplica rep_hold orep 10

* mirror
xmirror vdd 0 in odac orep rep_en pmirror

.control
save i(vmeter) i(vdac) i(vreplica) v(in)
op

* report liveness
let iin_ua = i(vmeter)*1e6
let idac_ua = i(vdac)*1e6
let irep_ua = i(vreplica)*1e6
let vin_v = v(in)
echo "iin_ua = $&iin_ua"
echo "idac_ua = $&idac_ua"
echo "irep_ua = $&irep_ua"
echo "vin_v = $&vin_v"

* print the ratio errors only for a live mirror
let live = (iin_ua gt 1.0) and (iin_ua lt 1.4) and (idac_ua gt 12) and (idac_ua lt 17) and (irep_ua gt 21) and (irep_ua lt 30)
if live
  let dac_error_pct = (idac_ua/(12*iin_ua) - 1)*100
  let rep_error_pct = (irep_ua/(21*iin_ua) - 1)*100
  echo "dac_error_pct = $&dac_error_pct"
  echo "rep_error_pct = $&rep_error_pct"
  let rep_dac_error_pct = ((irep_ua/21)/(idac_ua/12) - 1)*100
  echo "rep_dac_error_pct = $&rep_dac_error_pct"
else
  echo "mirror_ratio: dead mirror, no ratio errors"
end
.endc
.end
