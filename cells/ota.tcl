pins {inp in} {inn in} {outp out} {outn out} {vcm in} {ibias in} {en in} {en_b in} {vdd inout} {vss inout}

# bias mirror, 5 uA unit
pmos MB {d ibias g ibias s vdd b vdd} {w=8u l=1u} {unit of the mirror, near weak inversion for a low saturation voltage}
pmos M0 {d tail g ibias s vdd b vdd} {w=8u l=1u m=6} {30 uA tail, six units}
pmos M7 {d outp g ibias s vdd b vdd} {w=8u l=1u m=16} {80 uA second stage, sixteen units}
pmos M8 {d outn g ibias s vdd b vdd} {w=8u l=1u m=16} {80 uA second stage, sixteen units}
pmos M9 {d vcasc g ibias s vdd b vdd} {w=8u l=1u} {cascode bias, one unit}
pmos M15 {d nbias g ibias s vdd b vdd} {w=8u l=1u} {load bias, one unit}
nmos M16 {d nbias g nbias s vss b vss} {w=4u l=4u} {diode, unit of the fixed loads}
nmos M10 {d vcasc g vcasc s vss b vss} {w=0.5u l=1u} {diode, one saturation voltage above the cascode gate-source}

# input pair, n-well on the common source
pmos M1 {d stage1p g inp s tail b tail} {w=160u l=1u ng=16} {weak inversion, 0.45 v source-gate at slow_cold, long for gain}
pmos M2 {d stage1n g inn s tail b tail} {w=160u l=1u ng=16} {weak inversion, 0.45 v source-gate at slow_cold, long for gain}
nmos M3 {d stage1p g nbias s vss b vss} {w=4u l=4u m=2} {fixed part of the first-stage load, two units, long for gain}
nmos M4 {d stage1n g nbias s vss b vss} {w=4u l=4u m=2} {fixed part of the first-stage load, two units, long for gain}
nmos M13 {d stage1p g cmfb s vss b vss} {w=4u l=4u} {common-mode controlled part, one unit keeps the cmfb pole high}
nmos M14 {d stage1n g cmfb s vss b vss} {w=4u l=4u} {common-mode controlled part, one unit keeps the cmfb pole high}

# second stages
nmos M5 {d cascp g stage1p s vss b vss} {w=24u l=0.3u ng=4} {gm for the output pole against 2 pf}
nmos M6 {d cascn g stage1n s vss b vss} {w=24u l=0.3u ng=4} {gm for the output pole against 2 pf}
nmos M11 {d outp g vcasc s cascp b vss} {w=72u l=0.5u ng=8} {cascode, lifts the output resistance above the 31 kohm load}
nmos M12 {d outn g vcasc s cascn b vss} {w=72u l=0.5u ng=8} {cascode, lifts the output resistance above the 31 kohm load}

# miller compensation
rppd RZP {p stage1p m millerp} {w=2u l=12u} {nulling resistor, zero near the output pole}
rppd RZN {p stage1n m millern} {w=2u l=12u} {nulling resistor, zero near the output pole}
cmim CCP {p millerp m outp} {w=27.6u l=27.6u} {sets the unity-gain frequency with the pair gm}
cmim CCN {p millern m outn} {w=27.6u l=27.6u} {sets the unity-gain frequency with the pair gm}

# output common-mode sense
rhigh RSP {p outp m sense} {w=0.5u l=190u} {sense, over 500 kohm to spare the summing network}
rhigh RSN {p outn m sense} {w=0.5u l=190u} {sense, over 500 kohm to spare the summing network}
cmim CSP {p outp m sense} {w=14u l=14u} {bypasses the sense resistor above a few mhz}
cmim CSN {p outn m sense} {w=14u l=14u} {bypasses the sense resistor above a few mhz}

# common-mode amplifier, output on the first-stage loads
pmos MC0 {d cmtail g ibias s vdd b vdd} {w=8u l=1u m=2} {10 uA, two units}
pmos MC1 {d cmfb g sense s cmtail b cmtail} {w=10u l=0.5u ng=2} {small against the sense capacitors}
pmos MC2 {d cmref g vcm s cmtail b cmtail} {w=10u l=0.5u ng=2} {small against the sense capacitors}
nmos MC3 {d cmfb g cmfb s vss b vss} {w=4u l=4u} {diode, unit of the first-stage loads}
nmos MC4 {d cmref g cmref s vss b vss} {w=4u l=4u} {diode, balances the pair}

# latch guard
# in reset the inputs follow the outputs, and an output common mode well above vcm starves
# the input pair, which then holds the outputs high. the guard lifts both first-stage outputs
# once the reference side of the common-mode pair carries 3/4 of its current.
nmos MG0 {d guard g cmref s guardfoot b vss} {w=4u l=4u} {copies the reference side current}
nmos MG4 {d guardfoot g en s vss b vss} {w=1u l=0.13u} {cuts the guard branch in power-down, where the long mirror leaks}
pmos MG1 {d guard g ibias s vdd b vdd} {w=12u l=1u} {7.5 uA, one and a half units, sets the trip point}
pmos MG2 {d stage1p g guard s vdd b vdd} {w=1u l=0.5u} {pulls the first stage up in a latch}
pmos MG3 {d stage1n g guard s vdd b vdd} {w=1u l=0.5u} {pulls the first stage up in a latch}

# power-down
pmos MD0 {d ibias g en s vdd b vdd} {w=0.5u l=0.5u} {holds every pmos gate at vdd}
nmos MD1 {d cmfb g en_b s vss b vss} {w=0.5u l=0.5u} {holds the load gates at vss}
nmos MD2 {d cmref g en_b s vss b vss} {w=0.5u l=0.5u} {holds the diode at vss}
nmos MD3 {d stage1p g en_b s vss b vss} {w=0.5u l=0.5u} {holds the second stage off, long for low leakage}
nmos MD4 {d stage1n g en_b s vss b vss} {w=0.5u l=0.5u} {holds the second stage off, long for low leakage}
nmos MD5 {d sense g en_b s vss b vss} {w=0.5u l=0.5u} {holds the sense gate at vss}
nmos MD6 {d vcasc g en_b s vss b vss} {w=0.5u l=0.5u} {holds the cascode gates at vss}
nmos MD7 {d nbias g en_b s vss b vss} {w=0.5u l=0.5u} {holds the fixed load gates at vss}
pmos MD8 {d guard g en s vdd b vdd} {w=0.5u l=0.5u} {holds the guard gates at vdd}

wire W1 tail 80f {tail strap and the n-well of the input pair}
wire W2 stage1p 5f {first-stage output to the second stage}
wire W3 stage1n 5f {first-stage output to the second stage}
wire W4 millerp 3f {nulling resistor to the miller capacitor}
wire W5 millern 3f {nulling resistor to the miller capacitor}
wire W6 sense 5f {sense node to the common-mode pair}
wire W7 cmtail 15f {common-mode tail and its n-well}
wire W8 cmfb 5f {load gate line}
wire W9 cmref 2f {diode node}
wire W10 ibias 10f {bias line to the mirror gates}
wire W11 cascp 3f {second stage to its cascode}
wire W12 cascn 3f {second stage to its cascode}
wire W13 vcasc 5f {cascode gate line}
wire W14 nbias 5f {fixed load gate line}
wire W15 guard 5f {guard gate line}
wire W16 guardfoot 1f {guard mirror source}
