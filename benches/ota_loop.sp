gotfir ota differential loop gain in the closed integrator
.options method=gear reltol=1e-4

* supplies, the ota on its own source for its current
vdd vdd 0 {vdd}
vsupply vddota 0 {vdd}
vrefsrc vref 0 {vref}
vcmsrc cm 0 {vcm}

* the bias block itself, so that its spread over corners reaches the ota
xbias vdd 0 ibias vdd 0 bias

* input at vcm from 50 ohm
rinp cm inp 50
rinn cm inn 50

* taps half at vref and half at vss on both sides, so vgp and vgn sit at vcm
xtaps inp inn vgp vgn
+ vdd 0 vdd 0 vdd 0 vdd 0
+ vdd 0 vdd 0 vdd 0 vdd 0
+ vref 0 tap_array

* ota inputs cut from the virtual grounds, voltage and current injection
vinjp otainjp vgn dc 0 ac 0
vinjn otainjn vgp dc 0 ac 0
iinjp 0 vgn dc 0 ac 0
iinjn 0 vgp dc 0 ac 0

* The integrator has no dc feedback here, so an offset from mismatch would rail the outputs.
* This servo centres them, and its own loop crosses unity below 1 mHz, far under the sweep.
eservo servo 0 outp servoref 1
voffset servoref outn dc 0
rservo servo servolp 1g
cservo servolp 0 1m
.nodeset v(outp)={vcm} v(outn)={vcm} v(servo)=0 v(servolp)=0
eservop otainp otainjp servolp 0 -0.5
eservon otainn otainjn servolp 0 0.5

xota otainp otainn outp outn cm ibias vdd 0 vddota 0 ota
xcap vgp vgn outp outn 0 vdd vdd 0 int_cap

* summing network and comparator, compensation taps balanced
xsum outp outn inp inn sa sb
+ vdd 0 vdd 0 vdd 0 vdd 0
+ vdd 0 vdd 0 vdd 0 vdd 0
+ vref 0 comp_sum
xcomp 0 sa sb latchp latchn vdd 0 strongarm

.control
* A failed operating point must stop the run, because ngspice's transient fallback leaves the
* servo unsettled (18 mV of output offset in one slow_cold sample). The nodesets above let Newton
* reach that sample's operating point.
optran 1 1 1 0 1u 0
save v(vdd) v(xota.tail) v(vgp) v(vgn) v(otainjp) v(otainjn) v(otainp) v(otainn) v(outp) v(outn) i(vinjp) i(vinjn) i(vsupply)
op
let ota_current_ua = -i(vsupply) * 1e6
let tail_vsd_v = v(vdd) - v(xota.tail)
let output_offset_mv = (v(outp) - v(outn)) * 1e3
print ota_current_ua tail_vsd_v output_offset_mv

* voltage injection
alter vinjp acmag = 0.5
alter vinjn acmag = 0.5
alter vinjn acphase = 180
ac dec 50 1k 1g
let tv = -(v(vgn) - v(vgp)) / (v(otainjp) - v(otainjn))
let open_db = db((v(outp) - v(outn)) / (v(otainp) - v(otainn)))
meas ac gain_db find open_db at = 1k

* current injection
alter vinjp acmag = 0
alter vinjn acmag = 0
alter iinjp acmag = 0.5
alter iinjn acmag = 0.5
alter iinjn acphase = 180
ac dec 50 1k 1g
let forward = i(vinjn) - i(vinjp)
let ti = (1 - forward) / forward
let loop = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
let loop_deg = loop_deg - 360 * floor((loop_deg[0] + 180) / 360)
meas ac ugb when loop_db = 0 fall = last
meas ac crossing_deg find loop_deg at = ugb
let ugb_mhz = ugb / 1e6
let pm_deg = 180 + crossing_deg
print ugb_mhz pm_deg

* loaded gain with each output 0.1 V off its centre, where the cascodes have the least room
alter iinjp acmag = 0
alter iinjn acmag = 0
alter vinjp acmag = 0.5
alter vinjn acmag = 0.5
alter voffset dc = 0.2
op
ac dec 5 1k 10k
let open_high = db((v(outp) - v(outn)) / (v(otainp) - v(otainn)))
let gain_high_db = open_high[0]
alter voffset dc = -0.2
op
ac dec 5 1k 10k
let open_low = db((v(outp) - v(outn)) / (v(otainp) - v(otainn)))
let gain_low_db = open_low[0]
let gain_high_db = ac3.gain_high_db
let gain_min_db = min(ac1.gain_db, min(gain_high_db, gain_low_db))
print gain_high_db gain_low_db gain_min_db
.endc
