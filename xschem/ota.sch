v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit format="@name @pinlist @symname" template="name=x1"}
V {}
S {}
E {}
C {ipin.sym} -260 260 0 0 {name=p1 lab=inp}
C {ipin.sym} 260 260 0 1 {name=p2 lab=inn}
C {opin.sym} -1100 450 0 1 {name=p3 lab=outp}
C {opin.sym} 1100 450 0 0 {name=p4 lab=outn}
C {ipin.sym} 1010 1360 0 1 {name=p5 lab=vcm}
C {ipin.sym} -1880 1320 0 0 {name=p6 lab=ibias}
C {ipin.sym} -1920 1180 0 0 {name=p7 lab=en}
C {ipin.sym} -1920 1220 0 0 {name=p8 lab=en_b}
C {iopin.sym} -1220 0 0 1 {name=p9 lab=vdd}
C {iopin.sym} -1220 900 0 1 {name=p10 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -1480 1200 0 1 {name=MB model=sg13_lv_pmos spiceprefix=X w=8u l=1u ng=1 m=1}
T {unit of the mirror,
near weak inversion
for a low saturation
voltage} -1450 1262 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1760 1200 0 0 {name=MD0 model=sg13_lv_pmos spiceprefix=X w=0.5u l=0.5u ng=1 m=1}
T {holds every pmos
gate at vdd} -1730 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1280 1200 0 0 {name=M9 model=sg13_lv_pmos spiceprefix=X w=8u l=1u ng=1 m=1}
T {cascode bias,
one unit} -1245 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1280 1420 0 0 {name=M10 model=sg13_lv_nmos spiceprefix=X w=6.75u l=0.5u ng=1 m=1}
T {replica of m11 at
its current density} -1310 1440 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1280 1540 0 0 {name=M10B model=sg13_lv_nmos spiceprefix=X w=1.2u l=1.2u ng=1 m=1}
T {in triode from
vcasc, sets the
cascode margin,
long for matching} -1250 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1120 1360 0 0 {name=MD6 model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.5u ng=1 m=1}
T {holds the cascode
gates at vss} -1090 1410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -820 1200 0 0 {name=M15 model=sg13_lv_pmos spiceprefix=X w=8u l=1u ng=1 m=1}
T {load bias, one
unit} -785 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -820 1420 0 0 {name=M16 model=sg13_lv_nmos spiceprefix=X w=8u l=8u ng=1 m=1}
T {diode, unit of the
fixed loads} -785 1465 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -660 1360 0 0 {name=MD7 model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.5u ng=1 m=1}
T {holds the fixed
load gates at vss} -630 1410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 100 0 0 {name=M0 model=sg13_lv_pmos spiceprefix=X w=8u l=1u ng=1 m=8}
T {40 uA tail, eight
units, keeps 30 mhz
at slow_cold over
the bias spread} 100 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 260 0 0 {name=M1 model=sg13_lv_pmos spiceprefix=X w=160u l=1u ng=16 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 260 0 1 {name=M2 model=sg13_lv_pmos spiceprefix=X w=160u l=1u ng=16 m=1}
T {weak inversion,
0.45 v source-gate at
slow_cold, long for gain} -340 305 0 0 0.2 0.2 {}
T {weak inversion,
0.45 v source-gate at
slow_cold, long for gain} 340 305 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 510 0 0 {name=M3 model=sg13_lv_nmos spiceprefix=X w=8u l=8u ng=1 m=3}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 510 0 1 {name=M4 model=sg13_lv_nmos spiceprefix=X w=8u l=8u ng=1 m=3}
T {fixed part of the
first-stage load,
three units, 8 um
long for gain} -270 560 0 0 0.2 0.2 {}
T {fixed part of the
first-stage load,
three units, 8 um
long for gain} 270 560 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -480 510 0 0 {name=M13 model=sg13_lv_nmos spiceprefix=X w=4u l=4u ng=1 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 510 0 1 {name=M14 model=sg13_lv_nmos spiceprefix=X w=4u l=4u ng=1 m=1}
T {common-mode
controlled part,
one unit keeps the
cmfb pole high} -450 560 0 0 0.2 0.2 {}
T {common-mode
controlled part,
one unit keeps the
cmfb pole high} 450 560 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -660 510 0 0 {name=MD3 model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.5u ng=1 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 510 0 1 {name=MD4 model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.5u ng=1 m=1}
T {holds the second
stage off, long
for low leakage} -630 560 0 0 0.2 0.2 {}
T {holds the second
stage off, long
for low leakage} 630 560 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -480 330 0 0 {name=MG2 model=sg13_lv_pmos spiceprefix=X w=1u l=0.5u ng=1 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 330 0 1 {name=MG3 model=sg13_lv_pmos spiceprefix=X w=1u l=0.5u ng=1 m=1}
T {pulls the first
stage up in a
latch} -445 250 0 0 0.2 0.2 {}
T {pulls the first
stage up in a
latch} 445 250 0 1 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -780 350 2 1 {name=RZP model=rppd spiceprefix=X w=2u l=14u m=1 b=0 body=vss text_size_3=0}
C {sg13g2_pr/rppd.sym} 780 350 2 0 {name=RZN model=rppd spiceprefix=X w=2u l=14u m=1 b=0 body=vss text_size_3=0}
T {nulling
resistor, zero
past the output
pole for margin} -665 320 0 0 0.2 0.2 {}
T {nulling
resistor, zero
past the output
pole for margin} 665 320 0 1 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -780 230 2 1 {name=CCP model=cap_cmim spiceprefix=X w=27.6u l=27.6u m=1 text_size_5=0}
C {sg13g2_pr/cap_cmim.sym} 780 230 2 0 {name=CCN model=cap_cmim spiceprefix=X w=27.6u l=27.6u m=1 text_size_5=0}
T {sets the
unity-gain
frequency with
the pair gm} -665 200 0 0 0.2 0.2 {}
T {sets the
unity-gain
frequency with
the pair gm} 665 200 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -940 100 0 1 {name=M7 model=sg13_lv_pmos spiceprefix=X w=8u l=1u ng=1 m=16}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 100 0 0 {name=M8 model=sg13_lv_pmos spiceprefix=X w=8u l=1u ng=1 m=16}
T {80 uA second
stage, sixteen
units} -1045 80 0 1 0.2 0.2 {}
T {80 uA second
stage, sixteen
units} 1045 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -940 600 0 1 {name=M11 model=sg13_lv_nmos spiceprefix=X w=108u l=0.5u ng=12 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 600 0 0 {name=M12 model=sg13_lv_nmos spiceprefix=X w=108u l=0.5u ng=12 m=1}
T {cascode, lifts the
output resistance
above the 31 kohm
load, wide for a low
saturation voltage} -1045 558 0 1 0.2 0.2 {}
T {cascode, lifts the
output resistance
above the 31 kohm
load, wide for a low
saturation voltage} 1045 558 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -940 760 0 1 {name=M5 model=sg13_lv_nmos spiceprefix=X w=36u l=0.3u ng=6 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 760 0 0 {name=M6 model=sg13_lv_nmos spiceprefix=X w=36u l=0.3u ng=6 m=1}
T {gm for the output
pole against 2 pf,
wide for a low
saturation voltage} -970 805 0 1 0.2 0.2 {}
T {gm for the output
pole against 2 pf,
wide for a low
saturation voltage} 970 805 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} -300 1330 0 0 {name=RSP model=rhigh spiceprefix=X w=0.5u l=190u m=1 b=0 body=vss text_size_3=0}
T {sense, over 500
kohm to spare
the summing
network} -334 1300 0 1 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -150 1330 0 0 {name=CSP model=cap_cmim spiceprefix=X w=14u l=14u m=1 text_size_5=0}
T {bypasses the
sense resistor
above a few mhz} -135 1410 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 150 1330 0 1 {name=CSN model=cap_cmim spiceprefix=X w=14u l=14u m=1 text_size_5=0}
T {bypasses the
sense resistor
above a few mhz} 135 1410 0 1 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 300 1330 0 1 {name=RSN model=rhigh spiceprefix=X w=0.5u l=190u m=1 b=0 body=vss text_size_3=0}
T {sense, over 500
kohm to spare
the summing
network} 334 1300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1500 0 1 {name=MD5 model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.5u ng=1 m=1}
T {holds the sense
gate at vss} 290 1545 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 730 1200 0 0 {name=MC0 model=sg13_lv_pmos spiceprefix=X w=8u l=1u ng=1 m=2}
T {10 uA, two units} 765 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 550 1360 0 0 {name=MC1 model=sg13_lv_pmos spiceprefix=X w=8u l=1u ng=2 m=1}
T {long for a slow
common-mode loop,
w/l of 8 still
leaves the tail
its headroom} 585 1410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 950 1360 0 1 {name=MC2 model=sg13_lv_pmos spiceprefix=X w=8u l=1u ng=2 m=1}
T {long for a slow
common-mode loop,
w/l of 8 still
leaves the tail
its headroom} 915 1410 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 550 1700 0 0 {name=MC3 model=sg13_lv_nmos spiceprefix=X w=4u l=4u ng=1 m=1}
T {diode, unit of the
common-mode loads} 585 1745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 950 1700 0 1 {name=MC4 model=sg13_lv_nmos spiceprefix=X w=4u l=4u ng=1 m=1}
T {diode, balances
the pair} 915 1745 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 1680 0 0 {name=MD1 model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.5u ng=1 m=1}
T {holds the load
gates at vss} 410 1745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1680 0 0 {name=MD2 model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.5u ng=1 m=1}
T {holds the diode
at vss} 1130 1725 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1200 0 0 {name=MG1 model=sg13_lv_pmos spiceprefix=X w=12u l=1u ng=1 m=1}
T {7.5 uA, one and a
half units, sets
the trip point} 1430 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1560 0 0 {name=MG0 model=sg13_lv_nmos spiceprefix=X w=4u l=4u ng=1 m=1}
T {copies the
reference side
current} 1510 1530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1700 0 0 {name=MG4 model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
T {cuts the guard
branch in power-
down, where the
long mirror leaks} 1430 1745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1200 0 0 {name=MD8 model=sg13_lv_pmos spiceprefix=X w=0.5u l=0.5u ng=1 m=1}
T {holds the guard
gates at vdd} 1630 1240 0 0 0.2 0.2 {}
C {lab_pin.sym} -1780 1200 0 0 {name=l1 sig_type=std_logic lab=en}
C {lab_pin.sym} -1235 1465 0 1 {name=l3 sig_type=std_logic lab=vss text_size_0=0.2}
C {lab_wire.sym} -1260 1480 0 0 {name=l4 sig_type=std_logic lab=cx}
C {lab_pin.sym} -1300 1540 0 0 {name=l5 sig_type=std_logic lab=vcasc}
C {lab_wire.sym} -1180 1300 0 0 {name=l6 sig_type=std_logic lab=vcasc}
C {lab_pin.sym} -1140 1360 0 0 {name=l7 sig_type=std_logic lab=en_b}
C {lab_pin.sym} -840 1200 0 0 {name=l9 sig_type=std_logic lab=ibias}
C {lab_wire.sym} -720 1300 0 0 {name=l10 sig_type=std_logic lab=nbias}
C {lab_pin.sym} -680 1360 0 0 {name=l11 sig_type=std_logic lab=en_b}
C {lab_pin.sym} -40 100 0 0 {name=l13 sig_type=std_logic lab=ibias}
C {lab_wire.sym} -60 180 0 0 {name=l14 sig_type=std_logic lab=tail}
C {lab_pin.sym} -320 510 0 0 {name=l15 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 320 510 0 1 {name=l16 sig_type=std_logic lab=nbias}
C {lab_pin.sym} -500 510 0 0 {name=l17 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 500 510 0 1 {name=l18 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} -680 510 0 0 {name=l19 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 680 510 0 1 {name=l20 sig_type=std_logic lab=en_b}
C {lab_wire.sym} -230 420 0 0 {name=l21 sig_type=std_logic lab=stage1p}
C {lab_wire.sym} 230 420 0 0 {name=l22 sig_type=std_logic lab=stage1n}
C {lab_pin.sym} -500 330 0 0 {name=l23 sig_type=std_logic lab=guard}
C {lab_pin.sym} 500 330 0 1 {name=l24 sig_type=std_logic lab=guard}
C {lab_wire.sym} -780 290 0 0 {name=l26 sig_type=std_logic lab=millerp}
C {lab_wire.sym} 780 290 0 1 {name=l28 sig_type=std_logic lab=millern}
C {lab_pin.sym} -920 100 0 1 {name=l29 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 920 100 0 0 {name=l30 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -920 600 0 1 {name=l31 sig_type=std_logic lab=vcasc}
C {lab_pin.sym} -985 645 0 0 {name=l32 sig_type=std_logic lab=vss text_size_0=0.2}
C {lab_wire.sym} -960 680 0 0 {name=l33 sig_type=std_logic lab=cascp}
C {lab_pin.sym} 920 600 0 0 {name=l34 sig_type=std_logic lab=vcasc}
C {lab_pin.sym} 985 645 0 1 {name=l35 sig_type=std_logic lab=vss text_size_0=0.2}
C {lab_wire.sym} 960 680 0 1 {name=l36 sig_type=std_logic lab=cascn}
C {lab_pin.sym} -920 760 0 1 {name=l37 sig_type=std_logic lab=stage1p}
C {lab_pin.sym} 920 760 0 0 {name=l38 sig_type=std_logic lab=stage1n}
C {lab_pin.sym} -320 1260 0 0 {name=l39 sig_type=std_logic lab=outp}
C {lab_pin.sym} 320 1260 0 1 {name=l40 sig_type=std_logic lab=outn}
C {lab_wire.sym} 460 1400 0 0 {name=l41 sig_type=std_logic lab=sense}
C {lab_pin.sym} 340 1500 0 1 {name=l42 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 300 1530 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 710 1200 0 0 {name=l45 sig_type=std_logic lab=ibias}
C {lab_wire.sym} 660 1300 0 0 {name=l46 sig_type=std_logic lab=cmtail}
C {lab_wire.sym} 540 1610 0 0 {name=l47 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 360 1680 0 0 {name=l48 sig_type=std_logic lab=en_b}
C {lab_wire.sym} 1040 1610 0 0 {name=l50 sig_type=std_logic lab=cmref}
C {lab_pin.sym} 1080 1680 0 0 {name=l51 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 1380 1200 0 0 {name=l53 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1445 1605 0 1 {name=l54 sig_type=std_logic lab=vss text_size_0=0.2}
C {lab_pin.sym} 1380 1700 0 0 {name=l55 sig_type=std_logic lab=en}
C {lab_pin.sym} 1580 1200 0 0 {name=l56 sig_type=std_logic lab=en}
C {lab_wire.sym} 1510 1300 0 0 {name=l57 sig_type=std_logic lab=guard}
C {lab_wire.sym} 1420 1640 0 1 {name=l60 sig_type=std_logic lab=guardfoot}
C {lab_pin.sym} -1920 1100 0 0 {name=l61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1920 1900 0 0 {name=l62 sig_type=std_logic lab=vss}
N -1500 1170 -1500 1200 {lab=vdd}
N -1500 1100 -1500 1170 {lab=vdd}
N -1500 1230 -1500 1260 {lab=ibias}
N -1500 1260 -1500 1320 {lab=ibias}
N -1460 1200 -1460 1260 {lab=ibias}
N -1500 1260 -1460 1260 {lab=ibias}
N -1460 1200 -1300 1200 {lab=ibias}
N -1740 1170 -1740 1200 {lab=vdd}
N -1740 1100 -1740 1170 {lab=vdd}
N -1740 1230 -1740 1320 {lab=ibias}
N -1880 1320 -1740 1320 {lab=ibias}
N -1740 1320 -1500 1320 {lab=ibias}
N -1260 1170 -1260 1200 {lab=vdd}
N -1260 1100 -1260 1170 {lab=vdd}
N -1260 1230 -1260 1300 {lab=vcasc}
N -1260 1300 -1260 1360 {lab=vcasc}
N -1260 1360 -1260 1390 {lab=vcasc}
N -1300 1360 -1300 1420 {lab=vcasc}
N -1300 1360 -1260 1360 {lab=vcasc}
N -1260 1420 -1255 1420 {lab=vss}
N -1255 1420 -1255 1465 {lab=vss}
N -1255 1465 -1235 1465 {lab=vss}
N -1260 1450 -1260 1510 {lab=cx}
N -1260 1540 -1260 1570 {lab=vss}
N -1260 1570 -1260 1900 {lab=vss}
N -1260 1300 -1100 1300 {lab=vcasc}
N -1100 1300 -1100 1330 {lab=vcasc}
N -1100 1360 -1100 1390 {lab=vss}
N -1100 1390 -1100 1900 {lab=vss}
N -800 1170 -800 1200 {lab=vdd}
N -800 1100 -800 1170 {lab=vdd}
N -800 1230 -800 1300 {lab=nbias}
N -800 1300 -800 1360 {lab=nbias}
N -800 1360 -800 1390 {lab=nbias}
N -840 1360 -840 1420 {lab=nbias}
N -840 1360 -800 1360 {lab=nbias}
N -800 1420 -800 1450 {lab=vss}
N -800 1450 -800 1900 {lab=vss}
N -800 1300 -640 1300 {lab=nbias}
N -640 1300 -640 1330 {lab=nbias}
N -640 1360 -640 1390 {lab=vss}
N -640 1390 -640 1900 {lab=vss}
N 0 70 0 100 {lab=vdd}
N 0 0 0 70 {lab=vdd}
N 0 130 0 180 {lab=tail}
N -180 180 0 180 {lab=tail}
N 0 180 180 180 {lab=tail}
N -180 230 -180 260 {lab=tail}
N -180 180 -180 230 {lab=tail}
N -260 260 -220 260 {lab=inp}
N -180 290 -180 420 {lab=stage1p}
N 180 230 180 260 {lab=tail}
N 180 180 180 230 {lab=tail}
N 220 260 260 260 {lab=inn}
N 180 290 180 420 {lab=stage1n}
N -280 510 -280 540 {lab=vss}
N -280 540 -280 900 {lab=vss}
N -280 420 -280 480 {lab=stage1p}
N 280 510 280 540 {lab=vss}
N 280 540 280 900 {lab=vss}
N 280 420 280 480 {lab=stage1n}
N -460 510 -460 540 {lab=vss}
N -460 540 -460 900 {lab=vss}
N -460 420 -460 480 {lab=stage1p}
N 460 510 460 540 {lab=vss}
N 460 540 460 900 {lab=vss}
N 460 420 460 480 {lab=stage1n}
N -640 510 -640 540 {lab=vss}
N -640 540 -640 900 {lab=vss}
N -640 420 -640 480 {lab=stage1p}
N 640 510 640 540 {lab=vss}
N 640 540 640 900 {lab=vss}
N 640 420 640 480 {lab=stage1n}
N -280 420 -180 420 {lab=stage1p}
N -460 420 -280 420 {lab=stage1p}
N -640 420 -460 420 {lab=stage1p}
N -780 420 -640 420 {lab=stage1p}
N 180 420 280 420 {lab=stage1n}
N 280 420 460 420 {lab=stage1n}
N 460 420 640 420 {lab=stage1n}
N 640 420 780 420 {lab=stage1n}
N -460 300 -460 330 {lab=vdd}
N -460 0 -460 300 {lab=vdd}
N -460 360 -460 420 {lab=stage1p}
N 460 300 460 330 {lab=vdd}
N 460 0 460 300 {lab=vdd}
N 460 360 460 420 {lab=stage1n}
N -780 380 -780 420 {lab=stage1p}
N -780 260 -780 290 {lab=millerp}
N -780 290 -780 320 {lab=millerp}
N 780 380 780 420 {lab=stage1n}
N 780 260 780 290 {lab=millern}
N 780 290 780 320 {lab=millern}
N -960 70 -960 100 {lab=vdd}
N -960 0 -960 70 {lab=vdd}
N -960 130 -960 200 {lab=outp}
N -960 200 -960 450 {lab=outp}
N -960 450 -960 570 {lab=outp}
N -960 200 -780 200 {lab=outp}
N -1100 450 -960 450 {lab=outp}
N 960 70 960 100 {lab=vdd}
N 960 0 960 70 {lab=vdd}
N 960 130 960 200 {lab=outn}
N 960 200 960 450 {lab=outn}
N 960 450 960 570 {lab=outn}
N 780 200 960 200 {lab=outn}
N 960 450 1100 450 {lab=outn}
N -965 600 -960 600 {lab=vss}
N -965 600 -965 645 {lab=vss}
N -985 645 -965 645 {lab=vss}
N -960 630 -960 680 {lab=cascp}
N -960 680 -960 730 {lab=cascp}
N 960 600 965 600 {lab=vss}
N 965 600 965 645 {lab=vss}
N 965 645 985 645 {lab=vss}
N 960 630 960 680 {lab=cascn}
N 960 680 960 730 {lab=cascn}
N -960 760 -960 790 {lab=vss}
N -960 790 -960 900 {lab=vss}
N 960 760 960 790 {lab=vss}
N 960 790 960 900 {lab=vss}
N -320 1260 -300 1260 {lab=outp}
N -300 1260 -150 1260 {lab=outp}
N -300 1260 -300 1300 {lab=outp}
N -150 1260 -150 1300 {lab=outp}
N 150 1260 300 1260 {lab=outn}
N 300 1260 320 1260 {lab=outn}
N 150 1260 150 1300 {lab=outn}
N 300 1260 300 1300 {lab=outn}
N -300 1360 -300 1400 {lab=sense}
N -150 1360 -150 1400 {lab=sense}
N 150 1360 150 1400 {lab=sense}
N 300 1360 300 1400 {lab=sense}
N -300 1400 -150 1400 {lab=sense}
N -150 1400 150 1400 {lab=sense}
N 150 1400 300 1400 {lab=sense}
N 300 1400 500 1400 {lab=sense}
N 500 1360 500 1400 {lab=sense}
N 500 1360 530 1360 {lab=sense}
N 300 1400 300 1470 {lab=sense}
N 300 1500 300 1530 {lab=vss}
N 750 1170 750 1200 {lab=vdd}
N 750 1100 750 1170 {lab=vdd}
N 750 1230 750 1300 {lab=cmtail}
N 570 1300 750 1300 {lab=cmtail}
N 750 1300 930 1300 {lab=cmtail}
N 570 1330 570 1360 {lab=cmtail}
N 570 1300 570 1330 {lab=cmtail}
N 570 1390 570 1610 {lab=cmfb}
N 570 1610 570 1640 {lab=cmfb}
N 570 1640 570 1670 {lab=cmfb}
N 930 1330 930 1360 {lab=cmtail}
N 930 1300 930 1330 {lab=cmtail}
N 970 1360 1010 1360 {lab=vcm}
N 930 1390 930 1610 {lab=cmref}
N 930 1610 930 1640 {lab=cmref}
N 930 1640 930 1670 {lab=cmref}
N 530 1640 530 1700 {lab=cmfb}
N 530 1640 570 1640 {lab=cmfb}
N 570 1700 570 1730 {lab=vss}
N 570 1730 570 1900 {lab=vss}
N 970 1640 970 1700 {lab=cmref}
N 930 1640 970 1640 {lab=cmref}
N 930 1700 930 1730 {lab=vss}
N 930 1730 930 1900 {lab=vss}
N 400 1610 570 1610 {lab=cmfb}
N 400 1610 400 1650 {lab=cmfb}
N 400 1680 400 1710 {lab=vss}
N 400 1710 400 1900 {lab=vss}
N 930 1610 1120 1610 {lab=cmref}
N 1120 1610 1340 1610 {lab=cmref}
N 1340 1560 1340 1610 {lab=cmref}
N 1340 1560 1380 1560 {lab=cmref}
N 1120 1610 1120 1650 {lab=cmref}
N 1120 1680 1120 1710 {lab=vss}
N 1120 1710 1120 1900 {lab=vss}
N 1420 1170 1420 1200 {lab=vdd}
N 1420 1100 1420 1170 {lab=vdd}
N 1420 1230 1420 1300 {lab=guard}
N 1420 1300 1420 1530 {lab=guard}
N 1420 1560 1425 1560 {lab=vss}
N 1425 1560 1425 1605 {lab=vss}
N 1425 1605 1445 1605 {lab=vss}
N 1420 1590 1420 1640 {lab=guardfoot}
N 1420 1640 1420 1670 {lab=guardfoot}
N 1420 1700 1420 1730 {lab=vss}
N 1420 1730 1420 1900 {lab=vss}
N 1620 1170 1620 1200 {lab=vdd}
N 1620 1100 1620 1170 {lab=vdd}
N 1620 1230 1620 1300 {lab=guard}
N 1420 1300 1620 1300 {lab=guard}
N -1220 0 -960 0 {lab=vdd}
N -960 0 -460 0 {lab=vdd}
N -460 0 0 0 {lab=vdd}
N 0 0 460 0 {lab=vdd}
N 460 0 960 0 {lab=vdd}
N 960 0 1220 0 {lab=vdd}
N -1220 900 -960 900 {lab=vss}
N -960 900 -640 900 {lab=vss}
N -640 900 -460 900 {lab=vss}
N -460 900 -280 900 {lab=vss}
N -280 900 280 900 {lab=vss}
N 280 900 460 900 {lab=vss}
N 460 900 640 900 {lab=vss}
N 640 900 960 900 {lab=vss}
N 960 900 1220 900 {lab=vss}
N -1920 1100 -1740 1100 {lab=vdd}
N -1740 1100 -1500 1100 {lab=vdd}
N -1500 1100 -1260 1100 {lab=vdd}
N -1260 1100 -800 1100 {lab=vdd}
N -800 1100 750 1100 {lab=vdd}
N 750 1100 1420 1100 {lab=vdd}
N 1420 1100 1620 1100 {lab=vdd}
N 1620 1100 1840 1100 {lab=vdd}
N -1920 1900 -1260 1900 {lab=vss}
N -1260 1900 -1100 1900 {lab=vss}
N -1100 1900 -800 1900 {lab=vss}
N -800 1900 -640 1900 {lab=vss}
N -640 1900 400 1900 {lab=vss}
N 400 1900 570 1900 {lab=vss}
N 570 1900 930 1900 {lab=vss}
N 930 1900 1120 1900 {lab=vss}
N 1120 1900 1420 1900 {lab=vss}
N 1420 1900 1840 1900 {lab=vss}
