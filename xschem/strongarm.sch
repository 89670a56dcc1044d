v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit format="@name @pinlist @symname" template="name=x1"}
V {}
S {}
E {}
C {ipin.sym} -760 -200 0 0 {name=p1 lab=clk}
C {ipin.sym} -460 -280 0 0 {name=p2 lab=inp}
C {ipin.sym} 460 -280 0 1 {name=p3 lab=inn}
C {opin.sym} 460 -40 0 0 {name=p4 lab=outp}
C {opin.sym} -460 -40 0 1 {name=p5 lab=outn}
C {iopin.sym} -760 -560 0 1 {name=p6 lab=vdd}
C {iopin.sym} -760 420 0 1 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -660 -300 0 0 {name=M1 model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
T {drives tail and reset
gates} -635 -256 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -660 -100 0 0 {name=M2 model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1}
T {drives tail and reset
gates} -635 -56 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 -440 0 0 {name=M3 model=sg13_lv_pmos spiceprefix=X w=4u l=0.13u ng=2 m=1}
T {low drop at full evaluation
current} 5 -396 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 200 -370 2 0 {name=W2 model=cparasitic spiceprefix=X C=2f}
T {short tail strap} 215 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -120 -280 0 0 {name=M4 model=sg13_lv_pmos spiceprefix=X w=4u l=0.26u ng=2 m=1}
T {gain and offset against
input capacitance} -150 -320 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 -280 0 1 {name=M5 model=sg13_lv_pmos spiceprefix=X w=4u l=0.26u ng=2 m=1}
T {gain and offset against
input capacitance} 150 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -80 -150 0 1 {name=M6 model=sg13_lv_pmos spiceprefix=X w=2u l=0.13u ng=1 m=1}
T {fast pull-up of the
winning side} -105 -106 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 -150 0 0 {name=M7 model=sg13_lv_pmos spiceprefix=X w=2u l=0.13u ng=1 m=1}
T {fast pull-up of the
winning side} 105 -106 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -80 60 0 1 {name=M8 model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
T {regeneration and
pull-down of the
losing side} -105 104 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 60 0 0 {name=M9 model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
T {regeneration and
pull-down of the
losing side} 105 104 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -360 -170 0 0 {name=M12 model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1}
T {clears input pair
drains, no memory} -335 -126 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 -170 0 1 {name=M13 model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1}
T {clears input pair
drains, no memory} 335 -126 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -260 200 0 0 {name=M11 model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1}
T {clears outputs
within the low phase} -235 244 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 200 0 1 {name=M10 model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1}
T {clears outputs
within the low phase} 235 244 0 1 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -520 230 0 0 {name=W1 model=cparasitic spiceprefix=X C=2f}
T {inverter to five gates} -505 250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -220 -230 2 0 {name=W3 model=cparasitic spiceprefix=X C=1f}
T {input pair drain} -205 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 220 -230 2 1 {name=W4 model=cparasitic spiceprefix=X C=1f}
T {input pair drain} 205 -250 0 1 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -60 300 0 0 {name=W5 model=cparasitic spiceprefix=X C=4f}
T {route to the sr latch} -75 290 0 1 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 60 300 0 0 {name=W6 model=cparasitic spiceprefix=X C=4f}
T {route to the sr latch} 75 320 0 0 0.2 0.2 {}
C {lab_pin.sym} 200 -400 0 0 {name=l1 sig_type=std_logic lab=vss}
C {lab_pin.sym} -40 -280 0 1 {name=l2 sig_type=std_logic lab=vdd text_size_0=0.2}
C {lab_pin.sym} 40 -280 0 0 {name=l3 sig_type=std_logic lab=vdd text_size_0=0.2}
C {lab_pin.sym} -160 -150 0 0 {name=l4 sig_type=std_logic lab=vdd text_size_0=0.2}
C {lab_pin.sym} 160 -150 0 1 {name=l5 sig_type=std_logic lab=vdd text_size_0=0.2}
C {lab_pin.sym} -340 -140 0 0 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 -140 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} -240 230 0 0 {name=l8 sig_type=std_logic lab=vss}
C {lab_pin.sym} 240 230 0 1 {name=l9 sig_type=std_logic lab=vss}
C {lab_pin.sym} -520 260 0 0 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} -220 -260 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 -260 0 1 {name=l12 sig_type=std_logic lab=vss}
C {lab_pin.sym} -60 330 0 1 {name=l13 sig_type=std_logic lab=vss}
C {lab_pin.sym} 60 330 0 0 {name=l14 sig_type=std_logic lab=vss}
C {lab_wire.sym} -300 -500 0 0 {name=l15 sig_type=std_logic lab=clkb}
C {lab_wire.sym} -40 -340 0 0 {name=l16 sig_type=std_logic lab=tail}
C {lab_wire.sym} -140 -200 0 0 {name=l17 sig_type=std_logic lab=nodep}
C {lab_wire.sym} 160 -200 0 0 {name=l18 sig_type=std_logic lab=noden}
N -760 -560 -640 -560 {lab=vdd}
N -640 -560 0 -560 {lab=vdd}
N 0 -560 760 -560 {lab=vdd}
N -760 420 -640 420 {lab=vss}
N -640 420 -100 420 {lab=vss}
N -100 420 100 420 {lab=vss}
N 100 420 760 420 {lab=vss}
N -640 -330 -640 -300 {lab=vdd}
N -640 -100 -640 -70 {lab=vss}
N -760 -200 -680 -200 {lab=clk}
N -680 -300 -680 -200 {lab=clk}
N -680 -200 -680 -100 {lab=clk}
N -640 -270 -640 -200 {lab=clkb}
N -640 -200 -640 -130 {lab=clkb}
N -640 -560 -640 -330 {lab=vdd}
N -640 -70 -640 420 {lab=vss}
N -640 -200 -520 -200 {lab=clkb}
N -520 -500 -520 -200 {lab=clkb}
N -520 -200 -520 -170 {lab=clkb}
N -520 -170 -520 200 {lab=clkb}
N -520 -500 -300 -500 {lab=clkb}
N -300 -500 -40 -500 {lab=clkb}
N -40 -500 520 -500 {lab=clkb}
N 520 -500 520 -170 {lab=clkb}
N 520 -170 520 200 {lab=clkb}
N 0 -470 0 -440 {lab=vdd}
N -40 -500 -40 -440 {lab=clkb}
N 0 -560 0 -470 {lab=vdd}
N 0 -410 0 -340 {lab=tail}
N -100 -340 -40 -340 {lab=tail}
N -40 -340 0 -340 {lab=tail}
N 0 -340 100 -340 {lab=tail}
N -100 -340 -100 -310 {lab=tail}
N 100 -340 100 -310 {lab=tail}
N 100 -340 200 -340 {lab=tail}
N -100 -280 -40 -280 {lab=vdd}
N 40 -280 100 -280 {lab=vdd}
N -460 -280 -140 -280 {lab=inp}
N 140 -280 460 -280 {lab=inn}
N -100 -250 -100 -200 {lab=nodep}
N -100 -200 -100 -180 {lab=nodep}
N 100 -250 100 -200 {lab=noden}
N 100 -200 100 -180 {lab=noden}
N -160 -150 -100 -150 {lab=vdd}
N 100 -150 160 -150 {lab=vdd}
N -100 60 -100 90 {lab=vss}
N 100 60 100 90 {lab=vss}
N -100 -120 -100 -70 {lab=outn}
N -100 -70 -100 -40 {lab=outn}
N -100 -40 -100 30 {lab=outn}
N 100 -120 100 -40 {lab=outp}
N 100 -40 100 -10 {lab=outp}
N 100 -10 100 30 {lab=outp}
N -100 90 -100 420 {lab=vss}
N 100 90 100 420 {lab=vss}
N -60 -150 -60 -10 {lab=outp}
N -60 -10 -60 60 {lab=outp}
N 60 -150 60 -70 {lab=outn}
N 60 -70 60 60 {lab=outn}
N -100 -70 60 -70 {lab=outn}
N -60 -10 100 -10 {lab=outp}
N -340 -170 -340 -140 {lab=vss}
N 340 -170 340 -140 {lab=vss}
N -240 200 -240 230 {lab=vss}
N 240 200 240 230 {lab=vss}
N -340 -200 -220 -200 {lab=nodep}
N -220 -200 -140 -200 {lab=nodep}
N -140 -200 -100 -200 {lab=nodep}
N 100 -200 160 -200 {lab=noden}
N 160 -200 220 -200 {lab=noden}
N 220 -200 340 -200 {lab=noden}
N -520 -170 -380 -170 {lab=clkb}
N 380 -170 520 -170 {lab=clkb}
N -520 200 -280 200 {lab=clkb}
N 280 200 520 200 {lab=clkb}
N -460 -40 -240 -40 {lab=outn}
N -240 -40 -100 -40 {lab=outn}
N 100 -40 240 -40 {lab=outp}
N 240 -40 460 -40 {lab=outp}
N -240 -40 -240 170 {lab=outn}
N 240 -40 240 170 {lab=outp}
N -60 60 -60 270 {lab=outp}
N 60 60 60 270 {lab=outn}
