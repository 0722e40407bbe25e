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
vbit0 drive0 0 0
vbit1 drive1 0 0
vbit2 drive2 0 0
vbit3 drive3 0 0
vbit4 drive4 0 0
vbit5 drive5 0 0
rbit0 drive0 c0 500
rbit1 drive1 c1 500
rbit2 drive2 c2 500
rbit3 drive3 c3 500
rbit4 drive4 c4 500
rbit5 drive5 c5 500

.control
save v(vdd) i(vhold) i(vsupply) v(in)

* take the logic level from the supply at code 0
op
set first = $curplot

* solve each of the 64 codes at its operating point
* The currents gather in a plot of their own, because each op makes a new one.
setplot new
set results = $curplot
let currents = vector(64)
let code = 0
let level = {$first}.vdd
while code < 64
  let b0 = level*(code - 2*floor(code/2))
  let b1 = level*(floor(code/2) - 2*floor(code/4))
  let b2 = level*(floor(code/4) - 2*floor(code/8))
  let b3 = level*(floor(code/8) - 2*floor(code/16))
  let b4 = level*(floor(code/16) - 2*floor(code/32))
  let b5 = level*(floor(code/32) - 2*floor(code/64))
  alter vbit0 = $&b0
  alter vbit1 = $&b1
  alter vbit2 = $&b2
  alter vbit3 = $&b3
  alter vbit4 = $&b4
  alter vbit5 = $&b5
  op
  set solved = $curplot
  setplot $results
  let currents[code] = -{$solved}.vhold#branch
  let code = code + 1
end
let ifs_ua = currents[63] * 1e6
let vin_v = {$solved}.v(in)
let idd_fs_ua = -{$solved}.vsupply#branch * 1e6

* report liveness
echo "ifs_ua = $&ifs_ua"
echo "vin_v = $&vin_v"
echo "idd_fs_ua = $&idd_fs_ua"

* write code and current, one code a line
setplot new
let codes = vector(64)
setscale codes
let currents = {$results}.currents
wrdata dac_currents.txt currents
.endc
.end
