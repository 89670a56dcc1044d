pins {vgp in} {vgn in} {outp in} {outn in} {rst in} {rst_b in} {vdd inout} {vss inout}

# integrating capacitors, ten 2 pF units a side, top plate on the virtual ground
foreach i {1 2 3 4 5 6 7 8 9 10} {
    cmim CP$i {p vgp m outp} {w=36.45u l=36.45u} {2 pf unit, ten make 20 pf}
}
foreach i {1 2 3 4 5 6 7 8 9 10} {
    cmim CN$i {p vgn m outn} {w=36.45u l=36.45u} {2 pf unit, ten make 20 pf}
}

# reset switches
nmos MRP {d outp g rst s vgp b vss} {w=2u l=0.13u} {carries the reset at 0.8 v gate drive}
pmos MQP {d outp g rst_b s vgp b vdd} {w=2u l=0.13u} {completes the transmission gate}
nmos MRN {d outn g rst s vgn b vss} {w=2u l=0.13u} {carries the reset at 0.8 v gate drive}
pmos MQN {d outn g rst_b s vgn b vdd} {w=2u l=0.13u} {completes the transmission gate}
