* Niatrim 8-bit DAC INL over 256 codes
.include benches/mirror8_board.spice
.include benches/mirror8_code.spice

* swept code
* Every pin follows the code, so one DC sweep solves the 256 codes.
vcode code 0 0

.control
save i(vhold) i(vsupply) v(in) v(odac)

* solve the 256 codes in one sweep
dc vcode 0 255 1
let currents = -vhold#branch
let ifs_ua = currents[255] * 1e6
let vin_v = v(in)[255]
let odac_v = v(odac)[255]
let idd_fs_ua = -vsupply#branch[255] * 1e6

* report liveness
echo "ifs_ua = $&ifs_ua"
echo "vin_v = $&vin_v"
echo "odac_v = $&odac_v"
echo "idd_fs_ua = $&idd_fs_ua"

* write code and current, one code a line
wrdata dac8_currents.txt currents
.endc
.end
