v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit format="@name @pinlist @symname" template="name=x1"}
V {}
S {}
E {}
C {ipin.sym} -560 -580 0 0 {name=p1 lab=en}
C {ipin.sym} -560 -540 0 0 {name=p2 lab=en_b}
C {opin.sym} 960 -400 0 0 {name=p3 lab=ibias}
C {iopin.sym} -560 -640 0 1 {name=p4 lab=vdd}
C {iopin.sym} -560 300 0 1 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -420 -300 0 0 {name=MS1 model=sg13_lv_pmos spiceprefix=X w=0.15u l=5u ng=1 m=1}
T {weak pull-up, a
fraction of a microamp,
keeps the kick on the
large core gates} -395 -256 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -420 -100 0 0 {name=MS2 model=sg13_lv_nmos spiceprefix=X w=16u l=2u ng=2 m=2}
T {half of m1, overpowers
ms1 at every corner} -395 -56 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 0 0 0 {name=MN3 model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1}
T {holds the start-up
gate at vss} -175 44 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -330 -170 0 0 {name=W7 model=cparasitic spiceprefix=X C=1f}
T {start-up gate} -315 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 20 -480 0 1 {name=M3 model=sg13_lv_pmos spiceprefix=X w=8u l=4u ng=1 m=1}
T {mirror into the diode
branch, 32 um2 for matching} -55 -505 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 20 -300 0 1 {name=M5 model=sg13_lv_nmos spiceprefix=X w=2u l=1u ng=1 m=4}
T {level shift for the
cascode gates, small
for a fast nx} -5 -256 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 20 -120 0 1 {name=M1 model=sg13_lv_nmos spiceprefix=X w=16u l=2u ng=2 m=4}
T {near weak inversion at
4 ua, 128 um2 because
its offset sets most of
the current spread} -5 -76 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 20 60 0 1 {name=MN4 model=sg13_lv_nmos spiceprefix=X w=4u l=0.13u ng=1 m=1}
T {foot of the diode,
same density as mn6} -5 104 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 -480 0 0 {name=M4 model=sg13_lv_pmos spiceprefix=X w=8u l=4u ng=1 m=1}
T {diode of the
degenerated branch} 405 -436 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 -300 0 0 {name=M6 model=sg13_lv_nmos spiceprefix=X w=2u l=1u ng=1 m=4}
T {holds m2 drain at m1
drain against vdd} 405 -256 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 -120 0 0 {name=M2 model=sg13_lv_nmos spiceprefix=X w=16u l=2u ng=2 m=16}
T {four times m1 for the
delta vgs across r1} 405 -76 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 20 0 0 {name=R1 model=rppd spiceprefix=X w=2u l=80u m=1 b=0 body=vss text_size_3=0}
T {sets 4 ua in the core, 2
um wide for precision} 415 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 140 0 0 {name=MN5 model=sg13_lv_nmos spiceprefix=X w=8u l=0.13u ng=1 m=1}
T {foot of r1, about 1%
of it} 405 184 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 -300 0 0 {name=M8 model=sg13_lv_nmos spiceprefix=X w=2u l=1u ng=1 m=5}
T {holds m7 drain at m1
drain} 705 -256 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 -120 0 0 {name=M7 model=sg13_lv_nmos spiceprefix=X w=16u l=2u ng=2 m=5}
T {five units for 5 ua
out of 4 ua} 705 -76 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 140 0 0 {name=MN6 model=sg13_lv_nmos spiceprefix=X w=5u l=0.13u ng=1 m=1}
T {foot of the output,
cuts its leakage} 705 184 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 -560 0 0 {name=MP1 model=sg13_lv_pmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1}
T {holds the pmos gates
at vdd} 205 -516 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 -420 0 0 {name=MS3 model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.5u ng=1 m=1}
T {kicks current from pg
into the diode} 155 -376 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 -230 0 0 {name=MN2 model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1}
T {holds the cascode
gates at vss} 285 -186 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 -50 0 0 {name=MN1 model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1}
T {holds the mirror gates
at vss} 285 -6 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 100 -540 2 0 {name=W2 model=cparasitic spiceprefix=X C=3f}
T {pmos gate
node} 115 -550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 120 -270 0 0 {name=W3 model=cparasitic spiceprefix=X C=3f}
T {cascode gate node} 135 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 120 -90 0 0 {name=W1 model=cparasitic spiceprefix=X C=5f}
T {mirror gate
node across
the core} 135 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 80 0 0 0 {name=W8 model=cparasitic spiceprefix=X C=1f}
T {diode foot} 95 20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 560 0 0 0 {name=W4 model=cparasitic spiceprefix=X C=2f}
T {degeneration node} 575 20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 520 -180 0 0 {name=W5 model=cparasitic spiceprefix=X C=2f}
T {core cascode source} 535 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 520 110 0 0 {name=W9 model=cparasitic spiceprefix=X C=1f}
T {resistor foot} 535 130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 -180 0 0 {name=W6 model=cparasitic spiceprefix=X C=1f}
T {output cascode source} 815 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 20 0 0 {name=W10 model=cparasitic spiceprefix=X C=1f}
T {output foot} 815 40 0 0 0.2 0.2 {}
C {lab_pin.sym} -440 -300 0 0 {name=l1 sig_type=std_logic lab=en_b}
C {lab_pin.sym} -440 -100 0 0 {name=l2 sig_type=std_logic lab=ng}
C {lab_pin.sym} -220 0 0 0 {name=l3 sig_type=std_logic lab=en_b}
C {lab_pin.sym} -330 -140 0 0 {name=l4 sig_type=std_logic lab=vss}
C {lab_pin.sym} -60 -300 0 0 {name=l5 sig_type=std_logic lab=vss text_size_0=0.2}
C {lab_pin.sym} -60 -120 0 0 {name=l6 sig_type=std_logic lab=vss text_size_0=0.2}
C {lab_pin.sym} 40 60 0 1 {name=l7 sig_type=std_logic lab=en}
C {lab_pin.sym} 460 -300 0 1 {name=l8 sig_type=std_logic lab=vss text_size_0=0.2}
C {lab_pin.sym} 460 -120 0 1 {name=l9 sig_type=std_logic lab=vss text_size_0=0.2}
C {lab_pin.sym} 360 140 0 0 {name=l10 sig_type=std_logic lab=en}
C {lab_pin.sym} 760 -300 0 1 {name=l11 sig_type=std_logic lab=vss text_size_0=0.2}
C {lab_pin.sym} 760 -120 0 1 {name=l12 sig_type=std_logic lab=vss text_size_0=0.2}
C {lab_pin.sym} 660 -300 0 0 {name=l13 sig_type=std_logic lab=nx}
C {lab_pin.sym} 660 -120 0 0 {name=l14 sig_type=std_logic lab=ng}
C {lab_pin.sym} 660 140 0 0 {name=l15 sig_type=std_logic lab=en}
C {lab_pin.sym} 160 -560 0 0 {name=l16 sig_type=std_logic lab=en}
C {lab_pin.sym} 260 -420 0 1 {name=l17 sig_type=std_logic lab=vss text_size_0=0.2}
C {lab_pin.sym} 200 -360 0 1 {name=l18 sig_type=std_logic lab=ng}
C {lab_pin.sym} 280 -200 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 240 -230 0 0 {name=l20 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 240 -50 0 0 {name=l21 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 100 -570 0 0 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 -240 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 -60 0 0 {name=l24 sig_type=std_logic lab=vss}
C {lab_pin.sym} 80 30 0 1 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 560 30 0 1 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 -150 0 0 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 140 0 0 {name=l28 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 -150 0 0 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 50 0 0 {name=l30 sig_type=std_logic lab=vss}
C {lab_wire.sym} -300 -200 0 0 {name=l31 sig_type=std_logic lab=su}
C {lab_wire.sym} 200 -300 0 0 {name=l32 sig_type=std_logic lab=nx}
C {lab_wire.sym} 200 -120 0 0 {name=l33 sig_type=std_logic lab=ng}
C {lab_wire.sym} 280 -480 0 0 {name=l34 sig_type=std_logic lab=pg}
C {lab_wire.sym} 30 -30 0 0 {name=l35 sig_type=std_logic lab=n1}
C {lab_wire.sym} 460 -210 0 0 {name=l36 sig_type=std_logic lab=nd}
C {lab_wire.sym} 460 -30 0 0 {name=l37 sig_type=std_logic lab=ns}
C {lab_wire.sym} 460 80 0 0 {name=l38 sig_type=std_logic lab=n2}
C {lab_wire.sym} 760 -210 0 0 {name=l39 sig_type=std_logic lab=nc}
C {lab_wire.sym} 760 -10 0 0 {name=l40 sig_type=std_logic lab=n3}
N -560 -640 -400 -640 {lab=vdd}
N -400 -640 0 -640 {lab=vdd}
N 0 -640 200 -640 {lab=vdd}
N 200 -640 400 -640 {lab=vdd}
N 400 -640 960 -640 {lab=vdd}
N -560 300 -400 300 {lab=vss}
N -400 300 -180 300 {lab=vss}
N -180 300 0 300 {lab=vss}
N 0 300 280 300 {lab=vss}
N 280 300 400 300 {lab=vss}
N 400 300 700 300 {lab=vss}
N 700 300 960 300 {lab=vss}
N -400 -330 -400 -300 {lab=vdd}
N -400 -100 -400 -70 {lab=vss}
N -400 -640 -400 -330 {lab=vdd}
N -400 -270 -400 -200 {lab=su}
N -400 -200 -400 -130 {lab=su}
N -400 -70 -400 300 {lab=vss}
N -400 -200 -330 -200 {lab=su}
N -330 -200 -300 -200 {lab=su}
N -300 -200 -250 -200 {lab=su}
N -250 -200 -180 -200 {lab=su}
N -250 -420 -250 -200 {lab=su}
N -250 -420 160 -420 {lab=su}
N -180 0 -180 30 {lab=vss}
N -180 -200 -180 -30 {lab=su}
N -180 30 -180 300 {lab=vss}
N 0 -510 0 -480 {lab=vdd}
N -60 -300 0 -300 {lab=vss}
N -60 -120 0 -120 {lab=vss}
N 0 60 0 90 {lab=vss}
N 0 -640 0 -510 {lab=vdd}
N 0 -450 0 -390 {lab=nx}
N 0 -390 0 -330 {lab=nx}
N 40 -390 40 -300 {lab=nx}
N 0 -390 40 -390 {lab=nx}
N 0 -270 0 -210 {lab=ng}
N 0 -210 0 -150 {lab=ng}
N 40 -210 40 -120 {lab=ng}
N 0 -210 40 -210 {lab=ng}
N 0 -90 0 -30 {lab=n1}
N 0 -30 0 30 {lab=n1}
N 0 90 0 300 {lab=vss}
N 400 -510 400 -480 {lab=vdd}
N 400 -300 460 -300 {lab=vss}
N 400 -120 460 -120 {lab=vss}
N 400 140 400 170 {lab=vss}
N 400 -640 400 -510 {lab=vdd}
N 400 -450 400 -420 {lab=pg}
N 400 -420 400 -330 {lab=pg}
N 360 -480 360 -420 {lab=pg}
N 360 -420 400 -420 {lab=pg}
N 400 -270 400 -210 {lab=nd}
N 400 -210 400 -150 {lab=nd}
N 400 -90 400 -30 {lab=ns}
N 400 -30 400 -10 {lab=ns}
N 400 50 400 80 {lab=n2}
N 400 80 400 110 {lab=n2}
N 400 170 400 300 {lab=vss}
N 40 -480 100 -480 {lab=pg}
N 100 -480 200 -480 {lab=pg}
N 200 -480 280 -480 {lab=pg}
N 280 -480 360 -480 {lab=pg}
N 40 -300 120 -300 {lab=nx}
N 120 -300 200 -300 {lab=nx}
N 200 -300 280 -300 {lab=nx}
N 280 -300 360 -300 {lab=nx}
N 40 -120 120 -120 {lab=ng}
N 120 -120 200 -120 {lab=ng}
N 200 -120 280 -120 {lab=ng}
N 280 -120 360 -120 {lab=ng}
N 700 -300 760 -300 {lab=vss}
N 700 -120 760 -120 {lab=vss}
N 700 140 700 170 {lab=vss}
N 700 -400 700 -330 {lab=ibias}
N 700 -400 960 -400 {lab=ibias}
N 700 -270 700 -210 {lab=nc}
N 700 -210 700 -150 {lab=nc}
N 700 -90 700 -10 {lab=n3}
N 700 -10 700 110 {lab=n3}
N 700 170 700 300 {lab=vss}
N 200 -590 200 -560 {lab=vdd}
N 200 -640 200 -590 {lab=vdd}
N 200 -530 200 -480 {lab=pg}
N 200 -420 260 -420 {lab=vss}
N 200 -480 200 -450 {lab=pg}
N 200 -390 200 -360 {lab=ng}
N 280 -230 280 -200 {lab=vss}
N 280 -300 280 -260 {lab=nx}
N 280 -50 280 -20 {lab=vss}
N 280 -120 280 -80 {lab=ng}
N 280 -20 280 300 {lab=vss}
N 100 -510 100 -480 {lab=pg}
N 0 -30 30 -30 {lab=n1}
N 30 -30 80 -30 {lab=n1}
N 400 -30 460 -30 {lab=ns}
N 460 -30 560 -30 {lab=ns}
N 400 -210 460 -210 {lab=nd}
N 460 -210 520 -210 {lab=nd}
N 400 80 460 80 {lab=n2}
N 460 80 520 80 {lab=n2}
N 700 -210 760 -210 {lab=nc}
N 760 -210 800 -210 {lab=nc}
N 700 -10 760 -10 {lab=n3}
N 760 -10 800 -10 {lab=n3}
