v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit format="@name @pinlist @symname" template="name=x1"}
V {}
S {}
E {}
C {ipin.sym} -190 -420 0 0 {name=p1 lab=inp}
C {ipin.sym} 190 -420 0 1 {name=p2 lab=inn}
C {opin.sym} -920 -300 0 1 {name=p3 lab=outp}
C {opin.sym} 920 -300 0 0 {name=p4 lab=outn}
C {ipin.sym} 2180 -420 0 1 {name=p5 lab=vcm}
C {ipin.sym} -1900 -500 0 0 {name=p6 lab=ibias}
C {ipin.sym} -1900 -670 0 0 {name=p7 lab=en}
C {ipin.sym} -1900 -640 0 0 {name=p8 lab=en_b}
C {iopin.sym} -1900 -720 0 1 {name=p9 lab=vdd}
C {iopin.sym} -1900 240 0 1 {name=p10 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -1500 -600 0 1 {name=MB model=sg13_lv_pmos spiceprefix=X w=8u l=1u ng=1 m=1}
T {unit of the mirror,
near weak inversion
for a low saturation
voltage} -1470 -588 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1740 -600 0 0 {name=MD0 model=sg13_lv_pmos spiceprefix=X w=0.5u l=0.5u ng=1 m=1}
T {holds every pmos
gate at vdd} -1715 -556 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -1560 -470 0 0 {name=W10 model=cparasitic spiceprefix=X C=10f}
T {bias line to
the mirror
gates} -1545 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1340 -600 0 0 {name=M9 model=sg13_lv_pmos spiceprefix=X w=8u l=1u ng=1 m=1}
T {cascode bias, one unit} -1315 -556 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1340 -200 0 0 {name=M10 model=sg13_lv_nmos spiceprefix=X w=0.5u l=1u ng=1 m=1}
T {diode, one saturation
voltage above the cascode
gate-source} -1315 -156 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1240 -430 0 0 {name=MD6 model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.5u ng=1 m=1}
T {holds the cascode
gates at vss} -1215 -386 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -1260 -300 0 0 {name=W13 model=cparasitic spiceprefix=X C=5f}
T {cascode gate
line} -1245 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1140 -600 0 0 {name=M15 model=sg13_lv_pmos spiceprefix=X w=8u l=1u ng=1 m=1}
T {load bias, one
unit} -1115 -556 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1140 -200 0 0 {name=M16 model=sg13_lv_nmos spiceprefix=X w=4u l=4u ng=1 m=1}
T {diode, unit of the
fixed loads} -1115 -156 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1040 -430 0 0 {name=MD7 model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.5u ng=1 m=1}
T {holds the fixed
load gates at vss} -1015 -386 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -1060 -300 0 0 {name=W14 model=cparasitic spiceprefix=X C=5f}
T {fixed load
gate line} -1045 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 -600 0 0 {name=M0 model=sg13_lv_pmos spiceprefix=X w=8u l=1u ng=1 m=8}
T {40 uA tail, eight
units, keeps 30 mhz
at slow_cold over
the bias spread} -95 -610 0 1 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 60 -530 2 1 {name=W1 model=cparasitic spiceprefix=X C=80f}
T {tail strap and the
n-well of the input
pair} 200 -555 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -120 -420 0 0 {name=M1 model=sg13_lv_pmos spiceprefix=X w=160u l=1u ng=16 m=1}
T {weak inversion, 0.45 v source-gate
at slow_cold, long for gain} -145 -455 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 -420 0 1 {name=M2 model=sg13_lv_pmos spiceprefix=X w=160u l=1u ng=16 m=1}
T {weak inversion, 0.45 v source-gate
at slow_cold, long for gain} 145 -455 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -160 -200 0 0 {name=M3 model=sg13_lv_nmos spiceprefix=X w=4u l=4u ng=1 m=3}
T {fixed part of the
first-stage load,
three units, long
for gain} -135 -156 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 -200 0 1 {name=M4 model=sg13_lv_nmos spiceprefix=X w=4u l=4u ng=1 m=3}
T {fixed part of the
first-stage load,
three units, long
for gain} 135 -156 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -200 0 0 {name=M13 model=sg13_lv_nmos spiceprefix=X w=4u l=4u ng=1 m=1}
T {common-mode
controlled part,
one unit keeps the
cmfb pole high} -275 -156 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -200 0 1 {name=M14 model=sg13_lv_nmos spiceprefix=X w=4u l=4u ng=1 m=1}
T {common-mode
controlled part,
one unit keeps the
cmfb pole high} 275 -156 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -440 -200 0 0 {name=MD3 model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.5u ng=1 m=1}
T {holds the second
stage off, long
for low leakage} -415 -156 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 -200 0 1 {name=MD4 model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.5u ng=1 m=1}
T {holds the second
stage off, long
for low leakage} 415 -156 0 1 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -600 -330 0 0 {name=W2 model=cparasitic spiceprefix=X C=5f}
T {first-stage
output to the
second stage} -585 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 -330 0 1 {name=W3 model=cparasitic spiceprefix=X C=5f}
T {first-stage
output to the
second stage} 615 -310 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -320 -470 0 1 {name=MG2 model=sg13_lv_pmos spiceprefix=X w=1u l=0.5u ng=1 m=1}
T {pulls the first
stage up in a
latch} -315 -426 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -470 0 0 {name=MG3 model=sg13_lv_pmos spiceprefix=X w=1u l=0.5u ng=1 m=1}
T {pulls the first
stage up in a
latch} 315 -426 0 1 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -560 -390 2 1 {name=RZP model=rppd spiceprefix=X w=2u l=12u m=1 b=0 body=vss text_size_3=0}
T {nulling
resistor, zero
near the
output pole} -470 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 560 -390 2 0 {name=RZN model=rppd spiceprefix=X w=2u l=12u m=1 b=0 body=vss text_size_3=0}
T {nulling
resistor, zero
near the
output pole} 470 -440 0 1 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -560 -500 2 1 {name=CCP model=cap_cmim spiceprefix=X w=27.6u l=27.6u m=1 text_size_5=0}
T {sets the
unity-gain
frequency with
the pair gm} -470 -550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 560 -500 2 0 {name=CCN model=cap_cmim spiceprefix=X w=27.6u l=27.6u m=1 text_size_5=0}
T {sets the
unity-gain
frequency with
the pair gm} 470 -550 0 1 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -640 -415 0 1 {name=W4 model=cparasitic spiceprefix=X C=3f}
T {nulling
resistor to
the miller
capacitor} -655 -398 0 1 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 640 -415 0 0 {name=W5 model=cparasitic spiceprefix=X C=3f}
T {nulling
resistor to
the miller
capacitor} 655 -398 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 -600 0 0 {name=M7 model=sg13_lv_pmos spiceprefix=X w=8u l=1u ng=1 m=16}
T {80 uA second
stage, sixteen
units} -830 -556 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -600 0 1 {name=M8 model=sg13_lv_pmos spiceprefix=X w=8u l=1u ng=1 m=16}
T {80 uA second
stage, sixteen
units} 830 -556 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 -150 0 0 {name=M11 model=sg13_lv_nmos spiceprefix=X w=72u l=0.5u ng=8 m=1}
T {cascode, lifts the
output resistance
above the 31 kohm load} -830 -106 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -150 0 1 {name=M12 model=sg13_lv_nmos spiceprefix=X w=72u l=0.5u ng=8 m=1}
T {cascode, lifts the
output resistance
above the 31 kohm load} 830 -106 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -760 0 0 1 {name=M5 model=sg13_lv_nmos spiceprefix=X w=24u l=0.3u ng=4 m=1}
T {gm for the output
pole against 2 pf} -730 44 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 0 0 0 {name=M6 model=sg13_lv_nmos spiceprefix=X w=24u l=0.3u ng=4 m=1}
T {gm for the output
pole against 2 pf} 730 44 0 1 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -860 -30 0 1 {name=W11 model=cparasitic spiceprefix=X C=3f}
T {second stage
to its cascode} -875 -8 0 1 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 860 -30 0 0 {name=W12 model=cparasitic spiceprefix=X C=3f}
T {second stage
to its cascode} 875 -8 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1100 -250 0 0 {name=RSP model=rhigh spiceprefix=X w=0.5u l=190u m=1 b=0 body=vss text_size_3=0}
T {sense, over 500
kohm to spare
the summing
network} 1115 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1220 -250 0 0 {name=CSP model=cap_cmim spiceprefix=X w=14u l=14u m=1 text_size_5=0}
T {bypasses the
sense resistor
above a few mhz} 1235 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1360 -250 0 0 {name=CSN model=cap_cmim spiceprefix=X w=14u l=14u m=1 text_size_5=0}
T {bypasses the
sense resistor
above a few mhz} 1375 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1480 -250 0 0 {name=RSN model=rhigh spiceprefix=X w=0.5u l=190u m=1 b=0 body=vss text_size_3=0}
T {sense, over 500
kohm to spare
the summing
network} 1495 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 -100 0 0 {name=MD5 model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.5u ng=1 m=1}
T {holds the sense
gate at vss} 1345 -56 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1160 -100 0 0 {name=W6 model=cparasitic spiceprefix=X C=5f}
T {sense node to
the common-
mode pair} 1175 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1840 -600 0 0 {name=MC0 model=sg13_lv_pmos spiceprefix=X w=8u l=1u ng=1 m=2}
T {10 uA, two units} 1865 -556 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2000 -530 2 1 {name=W7 model=cparasitic spiceprefix=X C=15f}
T {common-mode
tail and its
n-well} 2015 -540 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1640 -420 0 0 {name=MC1 model=sg13_lv_pmos spiceprefix=X w=10u l=0.5u ng=2 m=1}
T {small against the
sense capacitors} 1665 -376 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 -420 0 1 {name=MC2 model=sg13_lv_pmos spiceprefix=X w=10u l=0.5u ng=2 m=1}
T {small against the
sense capacitors} 2055 -376 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 -200 0 0 {name=MC3 model=sg13_lv_nmos spiceprefix=X w=4u l=4u ng=1 m=1}
T {diode, unit of the
first-stage loads} 1665 -156 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 -200 0 1 {name=MC4 model=sg13_lv_nmos spiceprefix=X w=4u l=4u ng=1 m=1}
T {diode, balances
the pair} 2055 -156 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1840 -260 0 0 {name=MD1 model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.5u ng=1 m=1}
T {holds the load
gates at vss} 1865 -216 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1980 -290 0 0 {name=W8 model=cparasitic spiceprefix=X C=5f}
T {load gate
line} 1995 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2140 -170 0 0 {name=MD2 model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.5u ng=1 m=1}
T {holds the diode
at vss} 2165 -126 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2260 -170 0 0 {name=W9 model=cparasitic spiceprefix=X C=2f}
T {diode node} 2275 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2340 -600 0 0 {name=MG1 model=sg13_lv_pmos spiceprefix=X w=12u l=1u ng=1 m=1}
T {7.5 uA, one and a
half units, sets
the trip point} 2365 -556 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2340 -200 0 0 {name=MG0 model=sg13_lv_nmos spiceprefix=X w=4u l=4u ng=1 m=1}
T {copies the
reference side
current} 2365 -156 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2340 -40 0 0 {name=MG4 model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
T {cuts the guard
branch in power-
down, where the
long mirror leaks} 2365 4 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2460 -500 0 0 {name=MD8 model=sg13_lv_pmos spiceprefix=X w=0.5u l=0.5u ng=1 m=1}
T {holds the guard
gates at vdd} 2485 -456 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2420 -330 0 0 {name=W15 model=cparasitic spiceprefix=X C=5f}
T {guard gate
line} 2435 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2420 -90 0 0 {name=W16 model=cparasitic spiceprefix=X C=1f}
T {guard mirror
source} 2435 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} -1760 -600 0 0 {name=l1 sig_type=std_logic lab=en}
C {lab_pin.sym} -1560 -440 0 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1220 -400 0 1 {name=l3 sig_type=std_logic lab=vss text_size_0=0.2}
C {lab_pin.sym} -1260 -430 0 0 {name=l4 sig_type=std_logic lab=en_b}
C {lab_pin.sym} -1260 -270 0 0 {name=l5 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1160 -600 0 0 {name=l6 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -1020 -400 0 1 {name=l7 sig_type=std_logic lab=vss text_size_0=0.2}
C {lab_pin.sym} -1060 -430 0 0 {name=l8 sig_type=std_logic lab=en_b}
C {lab_pin.sym} -1060 -270 0 0 {name=l9 sig_type=std_logic lab=vss}
C {lab_pin.sym} -40 -600 0 0 {name=l10 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 60 -560 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} -180 -200 0 0 {name=l12 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 180 -200 0 1 {name=l13 sig_type=std_logic lab=nbias}
C {lab_pin.sym} -320 -200 0 0 {name=l14 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 320 -200 0 1 {name=l15 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} -460 -200 0 0 {name=l16 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 460 -200 0 1 {name=l17 sig_type=std_logic lab=en_b}
C {lab_pin.sym} -600 -300 0 0 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 600 -300 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} -300 -470 0 1 {name=l20 sig_type=std_logic lab=guard}
C {lab_pin.sym} 300 -470 0 0 {name=l21 sig_type=std_logic lab=guard}
C {lab_pin.sym} -640 -385 0 1 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 -385 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} -820 -600 0 0 {name=l24 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 820 -600 0 1 {name=l25 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -720 -150 0 1 {name=l26 sig_type=std_logic lab=vss text_size_0=0.2}
C {lab_pin.sym} 720 -150 0 0 {name=l27 sig_type=std_logic lab=vss text_size_0=0.2}
C {lab_pin.sym} -820 -150 0 0 {name=l28 sig_type=std_logic lab=vcasc}
C {lab_pin.sym} 820 -150 0 1 {name=l29 sig_type=std_logic lab=vcasc}
C {lab_pin.sym} -860 0 0 1 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 0 0 0 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 -280 0 0 {name=l32 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1500 -280 0 1 {name=l33 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1300 -100 0 0 {name=l34 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 1160 -70 0 0 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 -600 0 0 {name=l36 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 2000 -560 0 0 {name=l37 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 -200 0 0 {name=l38 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 1820 -260 0 0 {name=l39 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 1980 -260 0 1 {name=l40 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 -170 0 0 {name=l41 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 2260 -140 0 1 {name=l42 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2320 -600 0 0 {name=l43 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 2420 -200 0 1 {name=l44 sig_type=std_logic lab=vss text_size_0=0.2}
C {lab_pin.sym} 2320 -40 0 0 {name=l45 sig_type=std_logic lab=en}
C {lab_pin.sym} 2440 -500 0 0 {name=l46 sig_type=std_logic lab=en}
C {lab_pin.sym} 2540 -400 0 1 {name=l47 sig_type=std_logic lab=guard}
C {lab_pin.sym} 2420 -300 0 0 {name=l48 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2420 -60 0 1 {name=l49 sig_type=std_logic lab=vss}
C {lab_wire.sym} -50 -500 0 0 {name=l50 sig_type=std_logic lab=tail}
C {lab_wire.sym} -220 -360 0 0 {name=l51 sig_type=std_logic lab=stage1p}
C {lab_wire.sym} 220 -360 0 0 {name=l52 sig_type=std_logic lab=stage1n}
C {lab_wire.sym} -600 -445 0 0 {name=l53 sig_type=std_logic lab=millerp}
C {lab_wire.sym} 600 -445 0 0 {name=l54 sig_type=std_logic lab=millern}
C {lab_wire.sym} -820 -60 0 0 {name=l55 sig_type=std_logic lab=cascp}
C {lab_wire.sym} 820 -60 0 0 {name=l56 sig_type=std_logic lab=cascn}
C {lab_wire.sym} 1290 -220 0 0 {name=l57 sig_type=std_logic lab=sense}
C {lab_wire.sym} 1760 -500 0 0 {name=l58 sig_type=std_logic lab=cmtail}
C {lab_wire.sym} 2210 -200 0 0 {name=l59 sig_type=std_logic lab=cmref}
C {lab_wire.sym} 2390 -120 0 0 {name=l60 sig_type=std_logic lab=guardfoot}
C {lab_wire.sym} -1120 -520 0 0 {name=l61 sig_type=std_logic lab=nbias}
C {lab_wire.sym} -1320 -520 0 0 {name=l62 sig_type=std_logic lab=vcasc}
N -1900 -720 -1720 -720 {lab=vdd}
N -1720 -720 -1520 -720 {lab=vdd}
N -1520 -720 -1320 -720 {lab=vdd}
N -1320 -720 -1120 -720 {lab=vdd}
N -1120 -720 -780 -720 {lab=vdd}
N -780 -720 -340 -720 {lab=vdd}
N -340 -720 0 -720 {lab=vdd}
N 0 -720 340 -720 {lab=vdd}
N 340 -720 780 -720 {lab=vdd}
N 780 -720 1860 -720 {lab=vdd}
N 1860 -720 2360 -720 {lab=vdd}
N 2360 -720 2480 -720 {lab=vdd}
N 2480 -720 2640 -720 {lab=vdd}
N -1900 240 -1320 240 {lab=vss}
N -1320 240 -1120 240 {lab=vss}
N -1120 240 -780 240 {lab=vss}
N -780 240 -420 240 {lab=vss}
N -420 240 -280 240 {lab=vss}
N -280 240 -140 240 {lab=vss}
N -140 240 140 240 {lab=vss}
N 140 240 280 240 {lab=vss}
N 280 240 420 240 {lab=vss}
N 420 240 780 240 {lab=vss}
N 780 240 1340 240 {lab=vss}
N 1340 240 1660 240 {lab=vss}
N 1660 240 1860 240 {lab=vss}
N 1860 240 2060 240 {lab=vss}
N 2060 240 2160 240 {lab=vss}
N 2160 240 2360 240 {lab=vss}
N 2360 240 2640 240 {lab=vss}
N -1520 -630 -1520 -600 {lab=vdd}
N -1520 -720 -1520 -630 {lab=vdd}
N -1520 -570 -1520 -540 {lab=ibias}
N -1520 -540 -1520 -500 {lab=ibias}
N -1480 -600 -1480 -540 {lab=ibias}
N -1520 -540 -1480 -540 {lab=ibias}
N -1900 -500 -1720 -500 {lab=ibias}
N -1720 -500 -1560 -500 {lab=ibias}
N -1560 -500 -1520 -500 {lab=ibias}
N -1720 -630 -1720 -600 {lab=vdd}
N -1720 -720 -1720 -630 {lab=vdd}
N -1720 -570 -1720 -500 {lab=ibias}
N -1320 -630 -1320 -600 {lab=vdd}
N -1480 -600 -1360 -600 {lab=ibias}
N -1320 -720 -1320 -630 {lab=vdd}
N -1320 -570 -1320 -520 {lab=vcasc}
N -1320 -520 -1320 -460 {lab=vcasc}
N -1320 -460 -1320 -330 {lab=vcasc}
N -1320 -330 -1320 -260 {lab=vcasc}
N -1320 -260 -1320 -230 {lab=vcasc}
N -1320 -200 -1320 -170 {lab=vss}
N -1360 -260 -1360 -200 {lab=vcasc}
N -1360 -260 -1320 -260 {lab=vcasc}
N -1320 -170 -1320 240 {lab=vss}
N -1220 -430 -1220 -400 {lab=vss}
N -1320 -460 -1220 -460 {lab=vcasc}
N -1320 -330 -1260 -330 {lab=vcasc}
N -1120 -630 -1120 -600 {lab=vdd}
N -1120 -720 -1120 -630 {lab=vdd}
N -1120 -570 -1120 -520 {lab=nbias}
N -1120 -520 -1120 -460 {lab=nbias}
N -1120 -460 -1120 -330 {lab=nbias}
N -1120 -330 -1120 -260 {lab=nbias}
N -1120 -260 -1120 -230 {lab=nbias}
N -1120 -200 -1120 -170 {lab=vss}
N -1160 -260 -1160 -200 {lab=nbias}
N -1160 -260 -1120 -260 {lab=nbias}
N -1120 -170 -1120 240 {lab=vss}
N -1020 -430 -1020 -400 {lab=vss}
N -1120 -460 -1020 -460 {lab=nbias}
N -1120 -330 -1060 -330 {lab=nbias}
N 0 -630 0 -600 {lab=vdd}
N 0 -720 0 -630 {lab=vdd}
N 0 -570 0 -500 {lab=tail}
N -100 -500 -50 -500 {lab=tail}
N -50 -500 0 -500 {lab=tail}
N 0 -500 60 -500 {lab=tail}
N 60 -500 100 -500 {lab=tail}
N -100 -500 -100 -450 {lab=tail}
N 100 -500 100 -450 {lab=tail}
N -100 -450 -100 -420 {lab=tail}
N 100 -450 100 -420 {lab=tail}
N -190 -420 -140 -420 {lab=inp}
N 140 -420 190 -420 {lab=inn}
N -100 -390 -100 -360 {lab=stage1p}
N 100 -390 100 -360 {lab=stage1n}
N -740 -360 -600 -360 {lab=stage1p}
N -600 -360 -560 -360 {lab=stage1p}
N -560 -360 -420 -360 {lab=stage1p}
N -420 -360 -340 -360 {lab=stage1p}
N -340 -360 -280 -360 {lab=stage1p}
N -280 -360 -220 -360 {lab=stage1p}
N -220 -360 -140 -360 {lab=stage1p}
N -140 -360 -100 -360 {lab=stage1p}
N 100 -360 140 -360 {lab=stage1n}
N 140 -360 220 -360 {lab=stage1n}
N 220 -360 280 -360 {lab=stage1n}
N 280 -360 340 -360 {lab=stage1n}
N 340 -360 420 -360 {lab=stage1n}
N 420 -360 560 -360 {lab=stage1n}
N 560 -360 600 -360 {lab=stage1n}
N 600 -360 740 -360 {lab=stage1n}
N -140 -200 -140 -170 {lab=vss}
N 140 -200 140 -170 {lab=vss}
N -280 -200 -280 -170 {lab=vss}
N 280 -200 280 -170 {lab=vss}
N -420 -200 -420 -170 {lab=vss}
N 420 -200 420 -170 {lab=vss}
N -140 -360 -140 -230 {lab=stage1p}
N 140 -360 140 -230 {lab=stage1n}
N -140 -170 -140 240 {lab=vss}
N 140 -170 140 240 {lab=vss}
N -280 -360 -280 -230 {lab=stage1p}
N 280 -360 280 -230 {lab=stage1n}
N -280 -170 -280 240 {lab=vss}
N 280 -170 280 240 {lab=vss}
N -420 -360 -420 -230 {lab=stage1p}
N 420 -360 420 -230 {lab=stage1n}
N -420 -170 -420 240 {lab=vss}
N 420 -170 420 240 {lab=vss}
N -340 -500 -340 -470 {lab=vdd}
N 340 -500 340 -470 {lab=vdd}
N -340 -720 -340 -500 {lab=vdd}
N 340 -720 340 -500 {lab=vdd}
N -340 -440 -340 -360 {lab=stage1p}
N 340 -440 340 -360 {lab=stage1n}
N -560 -470 -560 -445 {lab=millerp}
N -560 -445 -560 -420 {lab=millerp}
N 560 -470 560 -445 {lab=millern}
N 560 -445 560 -420 {lab=millern}
N -780 -530 -560 -530 {lab=outp}
N 560 -530 780 -530 {lab=outn}
N -640 -445 -600 -445 {lab=millerp}
N -600 -445 -560 -445 {lab=millerp}
N 560 -445 600 -445 {lab=millern}
N 600 -445 640 -445 {lab=millern}
N -780 -630 -780 -600 {lab=vdd}
N 780 -630 780 -600 {lab=vdd}
N -780 -720 -780 -630 {lab=vdd}
N 780 -720 780 -630 {lab=vdd}
N -780 -570 -780 -530 {lab=outp}
N -780 -530 -780 -300 {lab=outp}
N -780 -300 -780 -180 {lab=outp}
N 780 -570 780 -530 {lab=outn}
N 780 -530 780 -300 {lab=outn}
N 780 -300 780 -180 {lab=outn}
N -780 -150 -720 -150 {lab=vss}
N 720 -150 780 -150 {lab=vss}
N -780 -120 -780 -60 {lab=cascp}
N -780 -60 -780 -30 {lab=cascp}
N 780 -120 780 -60 {lab=cascn}
N 780 -60 780 -30 {lab=cascn}
N -780 0 -780 30 {lab=vss}
N 780 0 780 30 {lab=vss}
N -740 -360 -740 0 {lab=stage1p}
N 740 -360 740 0 {lab=stage1n}
N -780 30 -780 240 {lab=vss}
N 780 30 780 240 {lab=vss}
N -860 -60 -820 -60 {lab=cascp}
N -820 -60 -780 -60 {lab=cascp}
N 780 -60 820 -60 {lab=cascn}
N 820 -60 860 -60 {lab=cascn}
N -920 -300 -780 -300 {lab=outp}
N 780 -300 920 -300 {lab=outn}
N 1060 -280 1100 -280 {lab=outp}
N 1100 -280 1220 -280 {lab=outp}
N 1360 -280 1480 -280 {lab=outn}
N 1480 -280 1500 -280 {lab=outn}
N 1100 -220 1160 -220 {lab=sense}
N 1160 -220 1220 -220 {lab=sense}
N 1220 -220 1290 -220 {lab=sense}
N 1290 -220 1340 -220 {lab=sense}
N 1340 -220 1360 -220 {lab=sense}
N 1360 -220 1480 -220 {lab=sense}
N 1480 -220 1580 -220 {lab=sense}
N 1580 -420 1580 -220 {lab=sense}
N 1580 -420 1620 -420 {lab=sense}
N 1340 -100 1340 -70 {lab=vss}
N 1340 -220 1340 -130 {lab=sense}
N 1340 -70 1340 240 {lab=vss}
N 1160 -220 1160 -130 {lab=sense}
N 1860 -630 1860 -600 {lab=vdd}
N 1860 -720 1860 -630 {lab=vdd}
N 1860 -570 1860 -500 {lab=cmtail}
N 1660 -500 1760 -500 {lab=cmtail}
N 1760 -500 1860 -500 {lab=cmtail}
N 1860 -500 2000 -500 {lab=cmtail}
N 2000 -500 2060 -500 {lab=cmtail}
N 1660 -500 1660 -450 {lab=cmtail}
N 2060 -500 2060 -450 {lab=cmtail}
N 1660 -450 1660 -420 {lab=cmtail}
N 2060 -450 2060 -420 {lab=cmtail}
N 2100 -420 2180 -420 {lab=vcm}
N 1660 -390 1660 -320 {lab=cmfb}
N 1660 -320 1660 -260 {lab=cmfb}
N 1660 -260 1660 -230 {lab=cmfb}
N 2060 -390 2060 -260 {lab=cmref}
N 2060 -260 2060 -230 {lab=cmref}
N 1660 -200 1660 -170 {lab=vss}
N 2060 -200 2060 -170 {lab=vss}
N 1620 -260 1620 -200 {lab=cmfb}
N 1620 -260 1660 -260 {lab=cmfb}
N 2100 -260 2100 -200 {lab=cmref}
N 2060 -260 2100 -260 {lab=cmref}
N 1660 -170 1660 240 {lab=vss}
N 2060 -170 2060 240 {lab=vss}
N 1860 -260 1860 -230 {lab=vss}
N 1660 -320 1860 -320 {lab=cmfb}
N 1860 -320 1860 -290 {lab=cmfb}
N 1860 -230 1860 240 {lab=vss}
N 1860 -320 1980 -320 {lab=cmfb}
N 2160 -170 2160 -140 {lab=vss}
N 2100 -200 2160 -200 {lab=cmref}
N 2160 -200 2210 -200 {lab=cmref}
N 2210 -200 2260 -200 {lab=cmref}
N 2260 -200 2320 -200 {lab=cmref}
N 2320 -200 2340 -200 {lab=cmref}
N 2160 -140 2160 240 {lab=vss}
N 2360 -630 2360 -600 {lab=vdd}
N 2360 -720 2360 -630 {lab=vdd}
N 2360 -570 2360 -400 {lab=guard}
N 2360 -400 2360 -360 {lab=guard}
N 2360 -360 2360 -230 {lab=guard}
N 2360 -200 2420 -200 {lab=vss}
N 2360 -170 2360 -120 {lab=guardfoot}
N 2360 -120 2360 -70 {lab=guardfoot}
N 2360 -40 2360 -10 {lab=vss}
N 2360 -10 2360 240 {lab=vss}
N 2480 -530 2480 -500 {lab=vdd}
N 2480 -720 2480 -530 {lab=vdd}
N 2360 -400 2480 -400 {lab=guard}
N 2480 -470 2480 -400 {lab=guard}
N 2480 -400 2540 -400 {lab=guard}
N 2360 -360 2420 -360 {lab=guard}
N 2360 -120 2390 -120 {lab=guardfoot}
N 2390 -120 2420 -120 {lab=guardfoot}
