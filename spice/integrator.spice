* integrator: two-stage ota around the integrating capacitors

.subckt integrator vgp vgn outp outn vcm ibias en en_b rst rst_b vdd vss
* inverting on each side, so a rise of vgp lowers outp
x1 vgn vgp outp outn vcm ibias en en_b vdd vss ota
x2 vgp vgn outp outn rst rst_b vdd vss int_cap
.ends integrator
