bias reference start-up after power-down release and after a supply ramp

.options method=gear reltol=1e-4

* release: en rises at 200 ns, supply steady
vdd1 vdd1 0 {vdd}
vlogic vlogic 0 {vdd}
ven en_src 0 pwl(0 0 200n 0 200.2n {vdd})
xbuf en1 en_src vlogic 0 sg13g2_buf_1
xinv en1_b en1 vlogic 0 sg13g2_inv_1
xdut1 en1 en1_b ib1 vdd1 0 bias
vsense1 load1 ib1 0
vota1 vddota1 0 {vdd}
xota1 vgn1 vgp1 outp1 outn1 cm load1 en1 en1_b vddota1 0 ota
xcap1 vgp1 vgn1 outp1 outn1 vlogic 0 vddota1 0 int_cap
xtaps1 inp inn vgp1 vgn1
+ vlogic vlogic vlogic vlogic vlogic vlogic vlogic vlogic
+ vlogic vlogic vlogic vlogic vlogic vlogic vlogic vlogic
+ vref 0 tap_array

* ramp: supply rises from 0 in 1 us, en tied to it
vdd2 vdd2 0 pwl(0 0 1u {vdd})
xdut2 vdd2 0 ib2 vdd2 0 bias
vsense2 load2 ib2 0
vota2 vddota2 0 pwl(0 0 1u {vdd})
xota2 vgn2 vgp2 outp2 outn2 cm load2 vdd2 0 vddota2 0 ota
xcap2 vgp2 vgn2 outp2 outn2 vdd2 0 vddota2 0 int_cap
xtaps2 inp inn vgp2 vgn2
+ vdd2 vdd2 vdd2 vdd2 vdd2 vdd2 vdd2 vdd2
+ vdd2 vdd2 vdd2 vdd2 vdd2 vdd2 vdd2 vdd2
+ vref 0 tap_array

* The OTA on ibias is the load that the BIAS state waits for, held as in that state: the
* integrator in reset, every tap driver parked at vss, and the input at +0.5 FS from 50 ohm,
* so that the OTA sources the taps' current through the reset switches.
vcmsrc cm 0 {vcm}
vrefsrc vref 0 {vref}
vinp inp_src cm {vref / 4}
vinn cm inn_src {vref / 4}
rinp inp_src inp 50
rinn inn_src inn 50

* power-down leakage of the cell and its load, from the operating point at t = 0
* where en is low and the ramp supply is at 0 V
.control
save v(en1) v(vdd1) i(vsense1) i(vsense2) i(vdd1) i(vdd2) i(vota1) i(vota2) v(outp1) v(outn1) v(outp2) v(outn2)
+ v(xota1.vcasc) v(xota1.nbias) v(xota2.vcasc) v(xota2.nbias)
op
let off_ua = -(i(vdd1) + i(vota1)) * 1e6
print off_ua

* uic starts every node at 0 V, so the release run reaches power-down through
* its own switches before en rises and the ramp run starts unpowered
tran 1n 4u uic

meas tran ibias1 avg i(vsense1) from=3.5u to=4u
meas tran ibias2 avg i(vsense2) from=3.5u to=4u
meas tran supply1 avg i(vdd1) from=3.5u to=4u
meas tran ota1 avg i(vota1) from=3.5u to=4u
meas tran ota2 avg i(vota2) from=3.5u to=4u

let half = v(vdd1) / 2
meas tran release when v(en1)=half rise=1
let error1 = abs(i(vsense1) / ibias1 - 1)
let error2 = abs(i(vsense2) / ibias2 - 1)
meas tran settle1 when error1=0.05 cross=last
meas tran settle2 when error2=0.05 cross=last
let error3 = abs(i(vota1) / ota1 - 1)
let error4 = abs(i(vota2) / ota2 - 1)
meas tran settle3 when error3=0.05 cross=last
meas tran settle4 when error4=0.05 cross=last

* The OTA is ready for the release of int_rst once its output common mode and its inner bias
* lines have settled as well. Its differential output is left out, because the DAC starts in FILL
* and moves it before the release.
let cm1 = (v(outp1) + v(outn1)) / 2
let cm2 = (v(outp2) + v(outn2)) / 2
meas tran cm1_end avg cm1 from=3.5u to=4u
meas tran cm2_end avg cm2 from=3.5u to=4u
meas tran casc1_end avg v(xota1.vcasc) from=3.5u to=4u
meas tran casc2_end avg v(xota2.vcasc) from=3.5u to=4u
meas tran nbias1_end avg v(xota1.nbias) from=3.5u to=4u
meas tran nbias2_end avg v(xota2.nbias) from=3.5u to=4u
let cm1_error = abs(cm1 - cm1_end)
let cm2_error = abs(cm2 - cm2_end)
let casc1_error = abs(v(xota1.vcasc) / casc1_end - 1)
let casc2_error = abs(v(xota2.vcasc) / casc2_end - 1)
let nbias1_error = abs(v(xota1.nbias) / nbias1_end - 1)
let nbias2_error = abs(v(xota2.nbias) / nbias2_end - 1)
meas tran settle_cm1 when cm1_error=5m cross=last
meas tran settle_cm2 when cm2_error=5m cross=last
meas tran settle_casc1 when casc1_error=0.01 cross=last
meas tran settle_casc2 when casc2_error=0.01 cross=last
meas tran settle_nbias1 when nbias1_error=0.01 cross=last
meas tran settle_nbias2 when nbias2_error=0.01 cross=last
let ota_settle1 = max(max(settle3, settle_cm1), max(settle_casc1, settle_nbias1))
let ota_settle2 = max(max(settle4, settle_cm2), max(settle_casc2, settle_nbias2))

* a current that settles before the ramp ends counts as zero
let start_release_us = max(settle1 - release, 0) * 1e6
let start_ramp_us = max(settle2 - 1u, 0) * 1e6
let supply_release_us = max(settle3 - release, 0) * 1e6
let supply_ramp_us = max(settle4 - 1u, 0) * 1e6
let start_us = max(max(start_release_us, start_ramp_us), max(supply_release_us, supply_ramp_us))
let ready_release_us = max(ota_settle1 - release, 0) * 1e6
let ready_ramp_us = max(ota_settle2 - 1u, 0) * 1e6
let ready_us = max(start_us, max(ready_release_us, ready_ramp_us))
let ibias_ua = ibias1 * 1e6
let ibias_ramp_ua = ibias2 * 1e6
let supply_ua = -supply1 * 1e6
let ota_ua = -ota1 * 1e6
print start_us start_release_us start_ramp_us supply_release_us supply_ramp_us ready_us ready_release_us ready_ramp_us ibias_ua ibias_ramp_ua supply_ua ota_ua
.endc
.end
