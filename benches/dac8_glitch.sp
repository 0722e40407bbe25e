* Niatrim8 code steps, glitch impulse and settling
.include benches/dac8_board.spice
.include benches/board_loads.spice

* clear, then released through 1 kOhm
vclear clear_src 0 pwl(0 0 200n 0 201n {vdd})
rpor clear_src por_n 1k
rrst clear_src rst_n 1k

* code pins through 1 kOhm with 1 ns edges
* Codes 0, 255, 0, 127, 128 and 127 are set 50 ns ahead of the load edges at 1, 3, 5, 7 and
* 9 us. code6 to code0 toggle at every step, and code7 comes 0.5 ns late, the worst skew for
* the major carry.
vlow low_src 0 pulse(0 {vdd} 950n 1n 1n 1999n 4u)
vtop top_src 0 pwl(0 0 950.5n 0 951.5n {vdd} 2950.5n {vdd} 2951.5n 0
+ 6950.5n 0 6951.5n {vdd} 8950.5n {vdd} 8951.5n 0)
rcode7 top_src code7 1k
rcode6 low_src code6 1k
rcode5 low_src code5 1k
rcode4 low_src code4 1k
rcode3 low_src code3 1k
rcode2 low_src code2 1k
rcode1 low_src code1 1k
rcode0 low_src code0 1k

* load, a 10 ns pulse through 50 Ohm every 2 us
vload_pin load_src 0 pulse(0 {vdd} 1u 1n 1n 9n 2u)
rload_pin load_src load_pin 50

.control
save v(load_pin) v(code0) i(vload)

* five steps, each held 2 us
* The step limit only bounds the quiet slots, because the truncation error control takes
* steps of a few picoseconds while the switches turn. Halving the step moves the impulse by
* under 1%. The last slot ends ahead of a sixth load edge.
tran 0.1n 10.95u 0 10n

* write the record for the post script
echo "dac8_glitch: writing glitch_wave.txt"
let load = v(load_pin)
let code0 = v(code0)
let iout = -i(vload)
set wr_singlescale
set wr_vecnames
set numdgt = 10
wrdata glitch_wave.txt load code0 iout
.endc
.end
