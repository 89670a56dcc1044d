int_cap integrating capacitance of each side, virtual ground to output, at 100 kHz

* switches off, virtual grounds held at vcm, one output driven at a time
vdd vdd 0 {vdd}
vrst rst 0 0
vrst_b rst_b 0 {vdd}
vvgp vgp 0 {vcm}
vvgn vgn 0 {vcm}
voutp outp 0 dc {vcm} ac 1
voutn outn 0 dc {vcm} ac 0
xdut vgp vgn outp outn rst rst_b vdd 0 int_cap

.options method=gear reltol=1e-4

.control
ac lin 1 100k 100k
let cap_p_pf = 1e12 * abs(imag(i(vvgp))) / (2 * pi * 1e5)
print cap_p_pf

alter @voutp[acmag] = 0
alter @voutn[acmag] = 1
ac lin 1 100k 100k
let cap_n_pf = 1e12 * abs(imag(i(vvgn))) / (2 * pi * 1e5)
print cap_n_pf

let side_difference_pct = 200 * abs(ac1.cap_p_pf - cap_n_pf) / (ac1.cap_p_pf + cap_n_pf)
print side_difference_pct
.endc

.end
