* Code pins of the 8-bit DAC

* thermometer and binary pins follow v(code)
* u[k] is high when code[7:4] > k, and b[3:0] is code[3:0].
bu14 drive_u14 0 v = {vdd}*u(v(code) - 239.5)
bu13 drive_u13 0 v = {vdd}*u(v(code) - 223.5)
bu12 drive_u12 0 v = {vdd}*u(v(code) - 207.5)
bu11 drive_u11 0 v = {vdd}*u(v(code) - 191.5)
bu10 drive_u10 0 v = {vdd}*u(v(code) - 175.5)
bu9 drive_u9 0 v = {vdd}*u(v(code) - 159.5)
bu8 drive_u8 0 v = {vdd}*u(v(code) - 143.5)
bu7 drive_u7 0 v = {vdd}*u(v(code) - 127.5)
bu6 drive_u6 0 v = {vdd}*u(v(code) - 111.5)
bu5 drive_u5 0 v = {vdd}*u(v(code) - 95.5)
bu4 drive_u4 0 v = {vdd}*u(v(code) - 79.5)
bu3 drive_u3 0 v = {vdd}*u(v(code) - 63.5)
bu2 drive_u2 0 v = {vdd}*u(v(code) - 47.5)
bu1 drive_u1 0 v = {vdd}*u(v(code) - 31.5)
bu0 drive_u0 0 v = {vdd}*u(v(code) - 15.5)
bb3 drive_b3 0 v = {vdd}*(floor((v(code) + 0.5)/8) - 2*floor((v(code) + 0.5)/16))
bb2 drive_b2 0 v = {vdd}*(floor((v(code) + 0.5)/4) - 2*floor((v(code) + 0.5)/8))
bb1 drive_b1 0 v = {vdd}*(floor((v(code) + 0.5)/2) - 2*floor((v(code) + 0.5)/4))
bb0 drive_b0 0 v = {vdd}*(floor((v(code) + 0.5)/1) - 2*floor((v(code) + 0.5)/2))
