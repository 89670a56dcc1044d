pins {en in} {en_b in} {ibias out} {vdd inout} {vss inout}

# beta multiplier core
nmos M1 {d ng g ng s n1 b vss} {w=8u l=1u ng=2 m=4} {near weak inversion at 4 ua}
nmos M2 {d nd g ng s ns b vss} {w=8u l=1u ng=2 m=16} {four times m1 for the delta vgs across r1}
rppd R1 {p ns m n2} {w=2u l=80u} {sets 4 ua in the core, 2 um wide for precision}
pmos M3 {d nx g pg s vdd b vdd} {w=4u l=2u} {mirror into the diode branch}
pmos M4 {d pg g pg s vdd b vdd} {w=4u l=2u} {diode of the degenerated branch}

# cascodes
nmos M5 {d nx g nx s ng b vss} {w=2u l=1u m=4} {level shift for the cascode gates, small for a fast nx}
nmos M6 {d pg g nx s nd b vss} {w=2u l=1u m=4} {holds m2 drain at m1 drain against vdd}

# output sink
nmos M7 {d nc g ng s n3 b vss} {w=8u l=1u ng=2 m=5} {five units for 5 ua out of 4 ua}
nmos M8 {d ibias g nx s nc b vss} {w=2u l=1u m=5} {holds m7 drain at m1 drain}

# start-up
pmos MS1 {d su g en_b s vdd b vdd} {w=0.15u l=20u} {weak pull-up, a fraction of a microamp}
nmos MS2 {d su g ng s vss b vss} {w=8u l=1u ng=2 m=2} {half of m1, overpowers ms1 at every corner}
nmos MS3 {d pg g su s ng b vss} {w=0.5u l=0.5u} {kicks current from pg into the diode}

# power-down
pmos MP1 {d pg g en s vdd b vdd} {w=0.5u l=0.13u} {holds the pmos gates at vdd}
nmos MN1 {d ng g en_b s vss b vss} {w=0.5u l=0.13u} {holds the mirror gates at vss}
nmos MN2 {d nx g en_b s vss b vss} {w=0.5u l=0.13u} {holds the cascode gates at vss}
nmos MN3 {d su g en_b s vss b vss} {w=0.5u l=0.13u} {holds the start-up gate at vss}
nmos MN4 {d n1 g en s vss b vss} {w=4u l=0.13u} {foot of the diode, same density as mn6}
nmos MN5 {d n2 g en s vss b vss} {w=8u l=0.13u} {foot of r1, about 1% of it}
nmos MN6 {d n3 g en s vss b vss} {w=5u l=0.13u} {foot of the output, cuts its leakage}

wire W1 ng 5f {mirror gate node across the core}
wire W2 pg 3f {pmos gate node}
wire W3 nx 3f {cascode gate node}
wire W4 ns 2f {degeneration node}
wire W5 nd 2f {core cascode source}
wire W6 nc 1f {output cascode source}
wire W7 su 1f {start-up gate}
wire W8 n1 1f {diode foot}
wire W9 n2 1f {resistor foot}
wire W10 n3 1f {output foot}
