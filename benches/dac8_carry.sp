* Niatrim 8-bit DAC DNL at the major carries
.include benches/mirror8_board.spice
.include benches/mirror8_code.spice

* code from the sweep index
* Index i solves code 16*floor((i + 1)/2) - (i mod 2): 0, 15, 16, 31, 32 ... 239, 240, 255.
vindex index 0 0
bcode code 0 v = 16*floor((v(index) + 1.5)/2) - (floor(v(index) + 0.5) - 2*floor((v(index) + 0.5)/2))

.control
save i(vhold) v(code)

* solve the 32 codes in one sweep
dc vindex 0 31 1
let currents = -vhold#branch
let codes = v(code)
let ifs_ua = currents[31] * 1e6
echo "carry_ifs_ua = $&ifs_ua"

* write code and current, one code a line
wrdata dac8_carry.txt codes currents
.endc
.end
