* Niatrim DAC INL over 64 codes
.include netlist/pmirror.spice
.include netlist/dac.spice
.include benches/mirror_board.spice

* replica pad, disabled
* rep_en is held low through 1 kOhm, as in the field after the trim search.
venable enable_drive 0 0
renable enable_drive rep_en 1k
rpad orep 0 {rext}
cpad orep 0 10p

* code inputs, each held by a source behind 500 Ohm, about a kit buffer's drive
* Each bit follows the swept code, so one DC sweep solves every code from its neighbour's
* operating point instead of stepping gmin from nothing 64 times.
vcode code 0 0
bbit0 drive0 0 v = {vdd}*(floor((v(code) + 0.5)/1) - 2*floor((v(code) + 0.5)/2))
bbit1 drive1 0 v = {vdd}*(floor((v(code) + 0.5)/2) - 2*floor((v(code) + 0.5)/4))
bbit2 drive2 0 v = {vdd}*(floor((v(code) + 0.5)/4) - 2*floor((v(code) + 0.5)/8))
bbit3 drive3 0 v = {vdd}*(floor((v(code) + 0.5)/8) - 2*floor((v(code) + 0.5)/16))
bbit4 drive4 0 v = {vdd}*(floor((v(code) + 0.5)/16) - 2*floor((v(code) + 0.5)/32))
bbit5 drive5 0 v = {vdd}*(floor((v(code) + 0.5)/32) - 2*floor((v(code) + 0.5)/64))
rbit0 drive0 c0 500
rbit1 drive1 c1 500
rbit2 drive2 c2 500
rbit3 drive3 c3 500
rbit4 drive4 c4 500
rbit5 drive5 c5 500

.control
save v(in) v(c5) v(c0) i(vhold) i(vsupply)

* solve the 64 codes in one sweep
dc vcode 0 63 1
let currents = -vhold#branch
let ifs_ua = currents[63] * 1e6
let vin_v = v(in)[63]
let idd_fs_ua = -vsupply#branch[63] * 1e6
let c5_low = v(c5)[31]
let c5_high = v(c5)[32]

* report liveness
echo "ifs_ua = $&ifs_ua"
echo "vin_v = $&vin_v"
echo "idd_fs_ua = $&idd_fs_ua"
echo "c5_low_v = $&c5_low"
echo "c5_high_v = $&c5_high"

* write code and current, one code a line
wrdata dac_currents.txt currents
.endc
.end
