source [file join [file dirname [info script]] taps.tcl]

set gates {}
foreach side {a b} {
    foreach i {0 1 2 3 4 5 6 7} {
        lappend gates [list g$side$i in]
    }
}
pins {outp in} {outn in} {inp in} {inn in} {sa out} {sb out} {*}$gates {vref inout} {vss inout}

# compensation drivers on vref
# on-resistance within 0.5% of the compensation resistor, which only sets a loop coefficient
set nmos_width {1.5u 1.4u 1.2u 0.9u 0.65u 0.4u 0.3u 0.3u}
set pmos_width {10u 9u 8u 6u 4u 2.5u 1.5u 1u}
foreach side {a b} {
    foreach i {0 1 2 3 4 5 6 7} {
        set ohms [lindex $rc_ohms $i]
        nmos MN$side$i [list d c$side$i g g$side$i s vss b vss] \
            [list w=[lindex $nmos_width $i] l=0.13u] "pull-down of the $ohms compensation resistor"
        pmos MP$side$i [list d c$side$i g g$side$i s vref b vref] \
            [list w=[lindex $pmos_width $i] l=0.13u] "pull-up of the $ohms compensation resistor"
        wire W$side$i c$side$i 3f "driver output to its resistor"
        rhigh RC$side$i [list p c$side$i m s$side] [list w=$rhigh_width l=[lindex $rc_length $i]] \
            "rs over k c($i)"
    }
}

# integrator and feedforward paths
rhigh RSA {p outn m sa} [list w=$rhigh_width l=$rs_length] "rs, 20 kohm, sets the scale of the sum"
rhigh RSB {p outp m sb} [list w=$rhigh_width l=$rs_length] "rs, 20 kohm, sets the scale of the sum"
rhigh RFA {p inp m sa} [list w=$rhigh_width l=$rff_length] "rs over 4 k, cancels the dc that the compensation taps add"
rhigh RFB {p inn m sb} [list w=$rhigh_width l=$rff_length] "rs over 4 k, cancels the dc that the compensation taps add"

wire WSA sa 10f "summing node to the comparator"
wire WSB sb 10f "summing node to the comparator"
