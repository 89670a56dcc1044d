gotfir ota alone, differential loop gain of the closed integrator on kit loads
.options method=gear reltol=1e-4

* supplies and bias
vdd vdd 0 {vdd}
vsupply vddota 0 {vdd}
vcmsrc cm 0 {vcm}
iibias ibias 0 dc 5u

* input resistor and the taps, about 25 kOhm each, both to vcm
* The taps' capacitance is spread along the rppd bodies, whose model carries it. A lumped 1.9 pF
* at each virtual ground instead costs about 11 degrees at fast_hot that the real array does not.
xrinp cm vgp 0 rppd w=2u l=192.61u m=1 b=0
xrinn cm vgn 0 rppd w=2u l=192.61u m=1 b=0
xtapp cm vgp 0 rppd w=2u l=192.61u m=1 b=0
xtapn cm vgn 0 rppd w=2u l=192.61u m=1 b=0

* integrating capacitors, 20 pF a side as in int_cap
xcintp vgp outp cap_cmim w=36.45u l=36.45u m=10
xcintn vgn outn cap_cmim w=36.45u l=36.45u m=10

* summing network, 20 kOhm from each output to vcm
xrsump outp cm 0 rhigh w=0.5u l=6.66u m=1 b=0
xrsumn outn cm 0 rhigh w=0.5u l=6.66u m=1 b=0

* ota inputs cut from the virtual grounds, voltage and current injection
vinjp otainjp vgn dc 0 ac 0
vinjn otainjn vgp dc 0 ac 0
iinjp 0 vgn dc 0 ac 0
iinjn 0 vgp dc 0 ac 0

* The integrator has no dc feedback here, so an offset from mismatch would rail the outputs.
* This servo centres them, and its own loop crosses unity below 1 mHz, far under the sweep.
eservo servo 0 outp outn 1
rservo servo servolp 1g
cservo servolp 0 1m
.nodeset v(outp)={vcm} v(outn)={vcm} v(servo)=0 v(servolp)=0
eservop otainp otainjp servolp 0 -0.5
eservon otainn otainjn servolp 0 0.5

xota otainp otainn outp outn cm ibias vdd 0 vddota 0 ota

.control
* a failed operating point must stop the run, as in ota_loop.sp
optran 1 1 1 0 1u 0
save v(vgp) v(vgn) v(otainjp) v(otainjn) v(otainp) v(otainn) v(outp) v(outn) i(vinjp) i(vinjn) i(vsupply)
op
let ota_current_ua = -i(vsupply) * 1e6
let output_offset_mv = (v(outp) - v(outn)) * 1e3
print ota_current_ua output_offset_mv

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
.endc
