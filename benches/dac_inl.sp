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

* code inputs, binary count with 1 us per code
* Each bit is a pulse with 2 ns edges behind 500 Ohm, about a kit buffer's drive.
vbit0 drive0 0 pulse(0 {vdd} 1u 2n 2n 0.998u 2u)
vbit1 drive1 0 pulse(0 {vdd} 2u 2n 2n 1.998u 4u)
vbit2 drive2 0 pulse(0 {vdd} 4u 2n 2n 3.998u 8u)
vbit3 drive3 0 pulse(0 {vdd} 8u 2n 2n 7.998u 16u)
vbit4 drive4 0 pulse(0 {vdd} 16u 2n 2n 15.998u 32u)
vbit5 drive5 0 pulse(0 {vdd} 32u 2n 2n 31.998u 64u)
rbit0 drive0 c0 500
rbit1 drive1 c1 500
rbit2 drive2 c2 500
rbit3 drive3 c3 500
rbit4 drive4 c4 500
rbit5 drive5 c5 500

.control
save i(vhold) i(vsupply) v(in)
tran 5n 64u

* resample at 5 ns, 200 points per code
* Averages come from index ranges rather than meas, because a failed meas keeps its old value.
linearize i(vhold) i(vsupply) v(in)
set resampled = $curplot

* average each code over 0.55 to 0.95 us of its slot
let currents = vector(64)
let code = 0
while code < 64
  let first = code * 200 + 110
  let last = code * 200 + 190
  let currents[code] = -mean(vhold#branch[first,last])
  let code = code + 1
end
let ifs_ua = currents[63] * 1e6
let vin_v = mean(v(in)[12710,12790])
let idd_fs_ua = -mean(vsupply#branch[12710,12790]) * 1e6

* report liveness
echo "ifs_ua = $&ifs_ua"
echo "vin_v = $&vin_v"
echo "idd_fs_ua = $&idd_fs_ua"

* write code and current, one code a line
setplot new
let codes = vector(64)
setscale codes
let currents = {$resampled}.currents
wrdata dac_currents.txt currents
.endc
.end
