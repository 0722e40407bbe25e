* Niatrim trim string steps over 64 codes

* supply behind the tester's 1 ohm
vsupply supply 0 dc {vdd}
rsupply supply vdd 1

* follower gate through 1 kOhm
* 0.78 V puts fb at 0.15 to 0.17 V over the codes at tt, near the 0.168 V where the V-to-I
* loop holds it, so the switches see their own gate drive. The string needs no loop around
* it, and each code solves in a fraction of the loop's time.
vgate gate_src 0 0.78
rgate gate_src gate 1k

* obs low through 1 kOhm
vobs obs_src 0 0
robs obs_src obs 1k

* trim pins through 1 kOhm
vt5 t5_src 0 0
vt4 t4_src 0 0
vt3 t3_src 0 0
vt2 t2_src 0 0
vt1 t1_src 0 0
vt0 t0_src 0 0
rt5 t5_src t5 1k
rt4 t4_src t4 1k
rt3 t3_src t3 1k
rt2 t2_src t2 1k
rt1 t1_src t1 1k
rt0 t0_src t0 1k

* V-to-I converter, follower drain sensed at the supply
xvtoi vdd 0 gate fb drain rep obs t5 t4 t3 t2 t1 t0 vtoi
vsense vdd drain 0

* rep pad
rext rep 0 {rext}

.control
save v(vdd) v(fb) i(vsense) v(xvtoi.seg5) v(xvtoi.seg4) v(xvtoi.seg3) v(xvtoi.seg2) v(xvtoi.seg1) v(xvtoi.seg0)

* take the logic level from the supply
op
set first = $curplot

* gather the readings in a plot of their own
setplot new
set results = $curplot
let level = {$first}.vdd
let code = vector(64)
let resistance = vector(64)
let fb = vector(64)
let seg5 = vector(64)
let seg4 = vector(64)
let seg3 = vector(64)
let seg2 = vector(64)
let seg1 = vector(64)
let seg0 = vector(64)
let current = vector(64)
setscale code

* solve each trim code at its operating point
echo "trim_step: solving 64 trim codes"
let trim = 0
while trim < 64
  let b0 = level*(trim - 2*floor(trim/2))
  let b1 = level*(floor(trim/2) - 2*floor(trim/4))
  let b2 = level*(floor(trim/4) - 2*floor(trim/8))
  let b3 = level*(floor(trim/8) - 2*floor(trim/16))
  let b4 = level*(floor(trim/16) - 2*floor(trim/32))
  let b5 = level*(floor(trim/32) - 2*floor(trim/64))
  alter vt0 dc = $&b0
  alter vt1 dc = $&b1
  alter vt2 dc = $&b2
  alter vt3 dc = $&b3
  alter vt4 dc = $&b4
  alter vt5 dc = $&b5
  op
  set solved = $curplot
  setplot $results
  let fb[trim] = {$solved}.v(fb)
  let seg5[trim] = {$solved}.v(xvtoi.seg5)
  let seg4[trim] = {$solved}.v(xvtoi.seg4)
  let seg3[trim] = {$solved}.v(xvtoi.seg3)
  let seg2[trim] = {$solved}.v(xvtoi.seg2)
  let seg1[trim] = {$solved}.v(xvtoi.seg1)
  let seg0[trim] = {$solved}.v(xvtoi.seg0)
  let current[trim] = {$solved}.vsense#branch
  let resistance[trim] = fb[trim]/current[trim]
  let trim = trim + 1
end

* write one code a line, with a header of names
echo "trim_step: writing trim_string.txt"
set wr_singlescale
set wr_vecnames
set numdgt = 10
wrdata trim_string.txt resistance fb seg5 seg4 seg3 seg2 seg1 seg0 current
.endc
.end
