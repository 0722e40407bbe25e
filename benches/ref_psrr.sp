* Reference supply rejection

.include netlist/vref_core.spice
.include netlist/vref_startup.spice
.include netlist/vref.spice
.include netlist/ota.spice

* Supply ramp with source impedance
vsupply source 0 dc {vdd} ac 1 pwl(0 0 10u {vdd})
rsupply source vdd 10

* TC code 3, from pins behind 1 kOhm
vcode2 pin2 0 0
vcode1 pin1 0 {vdd}
vcode0 pin0 0 {vdd}
rcode2 pin2 tc2 1k
rcode1 pin1 tc1 1k
rcode0 pin0 tc0 1k

* Reference loaded by the OTA as a follower
xref vdd 0 vref vbp tc2 tc1 tc0 vref
xota vdd 0 vref out out vbp 0 ota
xload out 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* Branch current copy
xcopy copy vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
vcopy copy 0 0.5

.control
* Ramp the supply and read the live point
echo "ramping the supply"
tran 0.2u 80u
meas tran vref_tran find v(vref) at=80u
meas tran ib_tran find i(vcopy) at=80u
set vref_ramp = "$&vref_tran"
set ib_ramp = "$&ib_tran"

* Confirm that the operating point is the same live state
echo "solving the operating point"
op
let vref_v = $vref_ramp
let ib_na = $ib_ramp * 1e9
let live = (vref_v gt 0.05) & (vref_v lt 0.35) & (ib_na gt 5) & (abs(v(vref) - vref_v) lt 2e-3)
print vref_v
print ib_na
set live_point = "$&live"

* Supply rejection from that point
echo "running the ac sweep"
ac dec 20 10 1meg
let rejection = vdb(vdd) - vdb(vref)

* A dead or mismatched point moves the probe off the sweep, so the measure fails the run.
if $live_point
  set probe = 1e3
else
  echo "reference not live, psrr_1k_db left unmeasured"
  set probe = 1e12
end
meas ac psrr_1k_db find rejection at=$probe
.endc

.end
