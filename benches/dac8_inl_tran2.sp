* Niatrim 8-bit DAC INL over 256 codes, each settled in time
.include netlist/pmirror8.spice
.include netlist/dac8.spice
.include benches/mirror8_board.spice

* code staircase, one code every 200 ns, each step a 3 ns ramp
bcode code 0 v = floor(time/200n) - 1 + min((time - floor(time/200n)*200n)/3n, 1)

* pins from the code with tanh edges at the half codes
bu14 drive_u14 0 v = {vdd}/2*(1 + tanh(20*(v(code) - 239.5)))
bu13 drive_u13 0 v = {vdd}/2*(1 + tanh(20*(v(code) - 223.5)))
bu12 drive_u12 0 v = {vdd}/2*(1 + tanh(20*(v(code) - 207.5)))
bu11 drive_u11 0 v = {vdd}/2*(1 + tanh(20*(v(code) - 191.5)))
bu10 drive_u10 0 v = {vdd}/2*(1 + tanh(20*(v(code) - 175.5)))
bu9 drive_u9 0 v = {vdd}/2*(1 + tanh(20*(v(code) - 159.5)))
bu8 drive_u8 0 v = {vdd}/2*(1 + tanh(20*(v(code) - 143.5)))
bu7 drive_u7 0 v = {vdd}/2*(1 + tanh(20*(v(code) - 127.5)))
bu6 drive_u6 0 v = {vdd}/2*(1 + tanh(20*(v(code) - 111.5)))
bu5 drive_u5 0 v = {vdd}/2*(1 + tanh(20*(v(code) - 95.5)))
bu4 drive_u4 0 v = {vdd}/2*(1 + tanh(20*(v(code) - 79.5)))
bu3 drive_u3 0 v = {vdd}/2*(1 + tanh(20*(v(code) - 63.5)))
bu2 drive_u2 0 v = {vdd}/2*(1 + tanh(20*(v(code) - 47.5)))
bu1 drive_u1 0 v = {vdd}/2*(1 + tanh(20*(v(code) - 31.5)))
bu0 drive_u0 0 v = {vdd}/2*(1 + tanh(20*(v(code) - 15.5)))
bb3 drive_b3 0 v = {vdd}/2*(1 + tanh(60*(-cos(pi*(v(code) - 3.5)/8))))
bb2 drive_b2 0 v = {vdd}/2*(1 + tanh(60*(-cos(pi*(v(code) - 1.5)/4))))
bb1 drive_b1 0 v = {vdd}/2*(1 + tanh(60*(-cos(pi*(v(code) - 0.5)/2))))
bb0 drive_b0 0 v = {vdd}/2*(1 + tanh(60*(-cos(pi*v(code)))))

.option klu
.control
save i(vhold)
tran 10n 51.2u 0 40n

* take each slot's last two grid points
linearize i(vhold)
let wave = -i(vhold)
let currents = vector(256)
let drift = vector(256)
let n = 0
while n < 256
  let k = 20*n + 19
  let currents[n] = wave[k]
  let drift[n] = abs(wave[k] - wave[k - 4])
  let n = n + 1
end
let drift_max_na = vecmax(drift)*1e9
echo "drift_max_na = $&drift_max_na"
let ifs_ua = currents[255]*1e6
echo "ifs_ua = $&ifs_ua"
let inl_currents = currents
setplot new
let codes = vector(256)
let currents = tran1.inl_currents
setscale codes
wrdata dac8_currents.txt currents
.endc
.end
