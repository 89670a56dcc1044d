gotfir tap weights, dc conductance of every tap against rin
.include ../spice/taps.spice

* step 0 is the base, step 1 raises both inputs by 0.1 V, step 2 + i turns on tap i of both sides
vstep step 0 0
vref vref 0 {vref}
binp inp 0 v = {vcm} + (abs(v(step) - 1) < 0.5 ? 0.1 : 0)
binn inn 0 v = {vcm} + (abs(v(step) - 1) < 0.5 ? 0.1 : 0)
vvgp vgp 0 {vcm}
vvgn vgn 0 {vcm}
bgp0 gp0 0 v = abs(v(step) - 2) < 0.5 ? 0 : {vdd}
bgp1 gp1 0 v = abs(v(step) - 3) < 0.5 ? 0 : {vdd}
bgp2 gp2 0 v = abs(v(step) - 4) < 0.5 ? 0 : {vdd}
bgp3 gp3 0 v = abs(v(step) - 5) < 0.5 ? 0 : {vdd}
bgp4 gp4 0 v = abs(v(step) - 6) < 0.5 ? 0 : {vdd}
bgp5 gp5 0 v = abs(v(step) - 7) < 0.5 ? 0 : {vdd}
bgp6 gp6 0 v = abs(v(step) - 8) < 0.5 ? 0 : {vdd}
bgp7 gp7 0 v = abs(v(step) - 9) < 0.5 ? 0 : {vdd}
bgn0 gn0 0 v = abs(v(step) - 2) < 0.5 ? 0 : {vdd}
bgn1 gn1 0 v = abs(v(step) - 3) < 0.5 ? 0 : {vdd}
bgn2 gn2 0 v = abs(v(step) - 4) < 0.5 ? 0 : {vdd}
bgn3 gn3 0 v = abs(v(step) - 5) < 0.5 ? 0 : {vdd}
bgn4 gn4 0 v = abs(v(step) - 6) < 0.5 ? 0 : {vdd}
bgn5 gn5 0 v = abs(v(step) - 7) < 0.5 ? 0 : {vdd}
bgn6 gn6 0 v = abs(v(step) - 8) < 0.5 ? 0 : {vdd}
bgn7 gn7 0 v = abs(v(step) - 9) < 0.5 ? 0 : {vdd}
xdut inp inn vgp vgn gp0 gp1 gp2 gp3 gp4 gp5 gp6 gp7 gn0 gn1 gn2 gn3 gn4 gn5 gn6 gn7 vref 0 tap_array

.control
dc vstep 0 9 1
let ip = i(vvgp)
let in = i(vvgn)
let gin_p = (ip[1] - ip[0]) / 0.1
let gin_n = (in[1] - in[0]) / 0.1
let design = vector(8)
let weight_p = vector(8)
let weight_n = vector(8)
foreach tap 0 1 2 3 4 5 6 7
  let design[$tap] = tap_h$tap
  let weight_p[$tap] = (ip[$tap + 2] - ip[0]) / v(vref)[0] / gin_p
  let weight_n[$tap] = (in[$tap + 2] - in[0]) / v(vref)[0] / gin_n
end
print weight_p weight_n
let worst = vector(2)
let worst[0] = vecmax(abs(weight_p / design - 1))
let worst[1] = vecmax(abs(weight_n / design - 1))
let weight_error_pct = 100 * vecmax(worst)
let worst[0] = abs(8 * mean(weight_p) - 1)
let worst[1] = abs(8 * mean(weight_n) - 1)
let sum_error_pct = 100 * vecmax(worst)
let rin_kohm = 1e-3 / gin_p
print weight_error_pct sum_error_pct rin_kohm
.endc
.end
