gotfir ota common-mode loop gain in the closed integrator
.include $ROOT/spice/integrator.spice
.options method=gear reltol=1e-4

vdd vdd 0 {vdd}
vrefsrc vref 0 {vref}
vcmsrc cm 0 {vcm}

* the bias block itself, so that its spread over corners reaches the ota
xbias vdd 0 ibias vdd 0 bias

* the ota's own common-mode reference, where the test signal enters
vcmota cmota 0 dc {vcm} ac 1

rinp cm inp 50
rinn cm inn 50

xtaps inp inn vgp vgn
+ vdd 0 vdd 0 vdd 0 vdd 0
+ vdd 0 vdd 0 vdd 0 vdd 0
+ vref 0 tap_array
xdut vgp vgn outp outn cmota ibias vdd 0 0 vdd vdd 0 integrator
xsum outp outn inp inn sa sb
+ vdd 0 vdd 0 vdd 0 vdd 0
+ vdd 0 vdd 0 vdd 0 vdd 0
+ vref 0 comp_sum
xcomp 0 sa sb latchp latchn vdd 0 strongarm

* The sense node is inside the ota, so the loop is not cut. The sense node follows vcm
* by t/(1+t) when the common-mode pair answers only to the difference of its gates, and
* the loop gain is recovered from that ratio. The pair also couples vcm into the sense
* node through its gate capacitance, so this reads 2 to 4 degrees above a cut at the
* pair's gate.
.control
save v(xdut.x1.sense)
op
ac dec 50 1k 1g
let follow = v(xdut.x1.sense)
let loop = follow / (1 - follow)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
let loop_deg = loop_deg - 360 * floor((loop_deg[0] + 180) / 360)
meas ac ugb when loop_db = 0 fall = last
meas ac crossing_deg find loop_deg at = ugb
let ugb_mhz = ugb / 1e6
let pm_deg = 180 + crossing_deg
print ugb_mhz pm_deg
.endc
