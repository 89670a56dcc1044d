pins {clk in} {inp in} {inn in} {outp out} {outn out} {vdd inout} {vss inout}

# clock inversion
pmos M1 {d clkb g clk s vdd b vdd} {w=1u l=0.13u} {drives tail and reset gates}
nmos M2 {d clkb g clk s vss b vss} {w=0.5u l=0.13u} {drives tail and reset gates}

# tail and input pair
pmos M3 {d tail g clkb s vdd b vdd} {w=4u l=0.13u ng=2} {low drop at full evaluation current}
pmos M4 {d nodep g inp s tail b vdd} {w=4u l=0.26u ng=2} {gain and offset against input capacitance}
pmos M5 {d noden g inn s tail b vdd} {w=4u l=0.26u ng=2} {gain and offset against input capacitance}

# regenerative pair
pmos M6 {d outn g outp s nodep b vdd} {w=2u l=0.13u} {fast pull-up of the winning side}
pmos M7 {d outp g outn s noden b vdd} {w=2u l=0.13u} {fast pull-up of the winning side}
nmos M8 {d outn g outp s vss b vss} {w=1u l=0.13u} {regeneration and pull-down of the losing side}
nmos M9 {d outp g outn s vss b vss} {w=1u l=0.13u} {regeneration and pull-down of the losing side}

# reset to vss while clk is low
nmos M10 {d outp g clkb s vss b vss} {w=0.5u l=0.13u} {clears outputs within the low phase}
nmos M11 {d outn g clkb s vss b vss} {w=0.5u l=0.13u} {clears outputs within the low phase}
nmos M12 {d nodep g clkb s vss b vss} {w=0.5u l=0.13u} {clears input pair drains, no memory}
nmos M13 {d noden g clkb s vss b vss} {w=0.5u l=0.13u} {clears input pair drains, no memory}

wire W1 clkb 2f {inverter to five gates}
wire W2 tail 2f {short tail strap}
wire W3 nodep 1f {input pair drain}
wire W4 noden 1f {input pair drain}
wire W5 outp 4f {route to the sr latch}
wire W6 outn 4f {route to the sr latch}
