source [file join [file dirname [info script]] taps.tcl]

set gates {}
foreach side {p n} {
    foreach i {0 1 2 3 4 5 6 7} {
        lappend gates [list g$side$i in]
    }
}
pins {inp in} {inn in} {vgp inout} {vgn inout} {*}$gates {vref inout} {vss inout}

# tap drivers on vref
# on-resistance below 0.05% of the tap at slow_cold, so widths follow the tap conductance
set nmos_width {4.5u 7u 10u 12u 12u 10u 7u 4.5u}
set nmos_fingers {1 1 1 2 2 1 1 1}
set pmos_width {30u 47u 67u 80u 80u 67u 47u 30u}
# 47u in five fingers, so that each finger is on the 5 nm grid
set pmos_fingers {4 5 8 8 8 8 5 4}
foreach side {p n} {
    foreach i {0 1 2 3 4 5 6 7} {
        set ohms [lindex $tap_ohms $i]
        nmos MN$side$i [list d d$side$i g g$side$i s vss b vss] \
            [list w=[lindex $nmos_width $i] l=0.13u ng=[lindex $nmos_fingers $i]] \
            "pull-down of the $ohms tap, gate at vdd so kept far below its tap"
        pmos MP$side$i [list d d$side$i g g$side$i s vref b vref] \
            [list w=[lindex $pmos_width $i] l=0.13u ng=[lindex $pmos_fingers $i]] \
            "pull-up of the $ohms tap at 0.8 V gate drive"
    }
}

# input resistors
foreach side {p n} {
    for {set string 1} {$string <= $rin_strings} {incr string} {
        set from in$side
        for {set segment 1} {$segment <= $rin_segments} {incr segment} {
            set to [expr {$segment == $rin_segments ? "vg$side" : "rin$side${string}_$segment"}]
            rppd RIN$side${string}_$segment [list p $from m $to] [list w=$rppd_width l=$rin_length] \
                "rin of 25 kohm in $rin_strings parallel strings of $rin_segments, area set by the mismatch of the tap sum"
            set from $to
        }
    }
}

# main taps
foreach side {p n} {
    foreach i {0 1 2 3 4 5 6 7} {
        set from d$side$i
        set segments [lindex $tap_segments $i]
        for {set segment 1} {$segment <= $segments} {incr segment} {
            set to [expr {$segment == $segments ? "vg$side" : "t$side${i}_$segment"}]
            rppd RT$side${i}_$segment [list p $from m $to] [list w=$rppd_width l=[lindex $tap_length $i]] \
                "tap $i, rin over its weight in $segments segments near 24 kohm"
            set from $to
        }
    }
}
