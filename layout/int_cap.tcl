# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/int_cap.tcl
# Run from the project's root. Writes build/layout/int_cap.gds.

set gds_out build/layout/int_cap.gds

# unit and switch sizes from the cell description
source layout/sizes.tcl
read_sizes cells/int_cap.tcl

foreach name [dict keys $sizes] {
    if {[string match C* $name] && ([size $name w] != [size CP1 w] || [size $name l] != [size CP1 l])} {
        error "$name differs from CP1, and the array holds one unit"
    }
}
foreach name {MRN MQN} {
    if {[dict get $sizes $name] ne [dict get $sizes [string map {N P} $name]]} {
        error "$name differs from its p side twin"
    }
}

# Every shape of one side is drawn through flip, and the other side is the same drawing turned
# by 180 degrees about the centre of the array, so both sides see the same wiring.
set flip 1

proc rect {layer x1 y1 x2 y2} {
    set f $::flip
    box [format %.3f [expr {min($f * $x1, $f * $x2)}]] [format %.3f [expr {min($f * $y1, $f * $y2)}]] \
        [format %.3f [expr {max($f * $x1, $f * $x2)}]] [format %.3f [expr {max($f * $y1, $f * $y2)}]]
    paint $layer
}

proc pin {name layer x1 y1 x2 y2} {
    set f $::flip
    box [format %.3f [expr {min($f * $x1, $f * $x2)}]] [format %.3f [expr {min($f * $y1, $f * $y2)}]] \
        [format %.3f [expr {max($f * $x1, $f * $x2)}]] [format %.3f [expr {max($f * $y1, $f * $y2)}]]
    label $name c $layer
    port make
}

proc place {cell x y} {
    set f $::flip
    box [expr {$f * $x}] [expr {$f * $y}] [expr {$f * $x}] [expr {$f * $y}]
    if {$f > 0} {
        getcell $cell child 0 0 parent [expr {$f * $x}] [expr {$f * $y}]
    } else {
        getcell $cell child 0 0 parent [expr {$f * $x}] [expr {$f * $y}] 180
    }
}

# via of a given cut area inside square pads of both metals
proc via {layer x y {cut 0.7} {pad 0.9} {top_pad {}}} {
    set metals {via1 {metal1 metal2} via2 {metal2 metal3} via3 {metal3 metal4} via4 {metal4 metal5} via5 {metal5 metal6}}
    if {$top_pad eq ""} {
        set top_pad $pad
    }
    lassign [dict get $metals $layer] lower upper
    foreach {metal half} [list $lower [expr {$pad / 2}] $upper [expr {$top_pad / 2}]] {
        rect $metal [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
    set half [expr {$cut / 2}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# TopVia1 needs 0.62 um of cut area and 0.32 um more TopMetal1 around it
proc top_via {x y} {
    via via5 $x $y 1.0 1.2 1.8
}

proc stack {top x y} {
    foreach layer {via1 via2 via3 via4 via5} {
        if {$layer eq "via5"} {
            top_via $x $y
        } else {
            via $layer $x $y
        }
        if {$layer eq $top} {
            return
        }
    }
}

proc vline {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
}

proc hline {layer y x1 x2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2)}] [expr {$y - $half}] [expr {max($x1, $x2)}] [expr {$y + $half}]
}

drc off

# unit capacitor and switches, each drawn once by the kit's procedures
set unit [size CP1 w]
load int_cap_unit
units microns
sg13g2::cap_cmim_draw [dict merge [sg13g2::cap_cmim_defaults] [list w $unit l [size CP1 l] doports 0]]

load int_cap_nmos
units microns
sg13g2::sg13_lv_nmos_draw [dict merge [sg13g2::sg13_lv_nmos_defaults] \
    [list w [size MRP w] l [size MRP l] nf 1 guard 0 topc 1 botc 0 viagate 0 doports 0]]

load int_cap_pmos
units microns
sg13g2::sg13_lv_pmos_draw [dict merge [sg13g2::sg13_lv_pmos_defaults] \
    [list w [size MQP w] l [size MQP l] nf 1 guard 0 topc 1 botc 0 viagate 0 doports 0]]

load int_cap
units microns

# array grid
# Metal5 of a unit reaches 0.6 um past the MIM and TopMetal1 stops 0.2 um inside it.
set plate [expr {$unit / 2 + 0.6}]
set top [expr {$unit / 2 - 0.2}]
set gap 8.0
set pitch [expr {2 * $plate + $gap}]
set tab 3.0
set vg_width 2.0
set stub_width 3.0
set out_width 2.0

proc column_x {c} {
    return [expr {($c - 1.5) * $::pitch}]
}
proc row_y {r} {
    return [expr {($r - 2) * $::pitch}]
}

# The p units, listed by row from the bottom; every other place of the 4 x 5 array is an n unit.
# Turning the array by 180 degrees swaps the sides and a mirror about the middle row keeps them,
# so both sides have their centroid at the centre of the array.
set p_units {{1 3} {0 1} {2 3} {0 1} {1 3}}
set units_per_side [llength [lsearch -all [dict keys $sizes] CP*]]
if {[llength [join $p_units]] != $units_per_side || [llength [lsearch -all [dict keys $sizes] CN*]] != $units_per_side} {
    error "the array holds [llength [join $p_units]] units a side, and the description has $units_per_side"
}

# channel that takes the top plates of each column
set vg_channel [list [expr {-$pitch}] [expr {-$pitch}] 2.0 [expr {2 * $pitch}]]

# units, active and dummy
for {set c -1} {$c <= 4} {incr c} {
    for {set r -1} {$r <= 5} {incr r} {
        place int_cap_unit [column_x $c] [row_y $r]
    }
}

# dummy ring
# Each dummy ties its TopMetal1 plate to its own Metal5 plate on a tab at its outer edge, and
# Metal5 straps chain the ring, which the switch ties hold at vss.
set dummies {}
for {set c -1} {$c <= 4} {incr c} {
    lappend dummies [list $c -1 0 -1] [list $c 5 0 1]
}
for {set r 0} {$r <= 4} {incr r} {
    lappend dummies [list -1 $r -1 0] [list 4 $r 1 0]
}
foreach dummy $dummies {
    lassign $dummy c r dx dy
    set x [column_x $c]
    set y [row_y $r]
    set edge [expr {$plate + $tab}]
    set via_at [expr {$plate + $tab / 2}]
    if {$dx != 0} {
        rect metal5 [expr {$x + $dx * ($plate - 0.5)}] [expr {$y - 3.0}] [expr {$x + $dx * $edge}] [expr {$y + 3.0}]
        rect metal6 [expr {$x + $dx * ($top - 0.5)}] [expr {$y - 1.0}] [expr {$x + $dx * ($via_at + 0.9)}] [expr {$y + 1.0}]
        top_via [expr {$x + $dx * $via_at}] $y
    } else {
        rect metal5 [expr {$x - 3.0}] [expr {$y + $dy * ($plate - 0.5)}] [expr {$x + 3.0}] [expr {$y + $dy * $edge}]
        rect metal6 [expr {$x - 1.0}] [expr {$y + $dy * ($top - 0.5)}] [expr {$x + 1.0}] [expr {$y + $dy * ($via_at + 0.9)}]
        top_via $x [expr {$y + $dy * $via_at}]
    }
}
foreach r {-1 5} {
    hline metal5 [row_y $r] [column_x -1] [column_x 4] 3.0
}
foreach c {-1 4} {
    vline metal5 [column_x $c] [row_y -1] [row_y 5] 3.0
}

# positions outside the ring
set ring_edge [expr {[column_x 4] + $plate + $tab}]
set trunk_x [expr {$ring_edge + 4.0}]
set bus_y [expr {[row_y -1] - $plate - $tab - 2.0 - 1.5}]
set group_x [column_x 0]
set group_y [expr {$bus_y - 7.0}]
set line_y {vdd -6.0 rst -8.0 rst_b -10.0}
set line_x [expr {$trunk_x + 4.0}]

# one side: p as drawn, n turned by 180 degrees
foreach {side flip} {p 1 n -1} {
    set vg vg$side
    set out out$side
    set vg_top {}

    # top plates to the channel tracks, bottom plates to the out track under the unit's row
    set r 0
    foreach columns $p_units {
        set y [row_y $r]
        set track [expr {$y - $pitch / 2 + 2.0}]
        foreach c $columns {
            set x [column_x $c]
            set channel [lindex $vg_channel $c]
            set toward [expr {$channel > $x ? 1 : -1}]
            hline metal6 $y [expr {$x + $toward * ($top - 0.5)}] [expr {$channel + $toward * $vg_width / 2}] $stub_width
            if {![dict exists $vg_top $channel] || [dict get $vg_top $channel] < $y} {
                dict set vg_top $channel $y
            }
            vline metal5 $x [expr {$y - $plate + 0.5}] [expr {$track - $out_width / 2}] $out_width
            via via4 $x $track 1.4 2.0
        }
        hline metal4 $track [expr {-$trunk_x - $out_width / 2}] [expr {[column_x [lindex $columns end]] + $out_width / 2}] $out_width
        incr r
    }

    # virtual-ground tracks down to the bus below the ring
    dict for {channel y} $vg_top {
        vline metal6 $channel [expr {$y + $stub_width / 2}] $bus_y $vg_width
    }
    hline metal6 $bus_y $group_x [expr {2 * $pitch + $vg_width / 2}] 3.0
    pin $vg metal6 [expr {$pitch / 2 - 1.0}] [expr {$bus_y - 1.5}] [expr {$pitch / 2 + 1.0}] [expr {$bus_y + 1.5}]

    # output trunk outside the ring, down to the switches
    set top_track [expr {[row_y 4] - $pitch / 2 + 2.0}]
    vline metal4 [expr {-$trunk_x}] [expr {$top_track + $out_width / 2}] [expr {$group_y - 2.0 - $out_width / 2}] $out_width
    hline metal4 [expr {$group_y - 2.0}] [expr {-$trunk_x - $out_width / 2}] [expr {$group_x - 5.0}] $out_width
    pin $out metal4 [expr {-$trunk_x - 1.0}] [row_y 0] [expr {-$trunk_x + 1.0}] [expr {[row_y 0] + 2.0}]

    # reset switches, nmos left and pmos right of the group's centre
    set gx $group_x
    set gy $group_y
    set xn [expr {$gx - 3.0}]
    set xp [expr {$gx + 3.0}]
    place int_cap_nmos $xn $gy
    place int_cap_pmos $xp $gy

    # source and drain fingers are 0.255 um either side of the gate
    foreach x [list $xn $xp] {
        set source [expr {$x - 0.255}]
        set drain [expr {$x + 0.255}]
        rect metal1 [expr {$source - 0.13}] [expr {$gy - 3.75}] [expr {$source + 0.13}] [expr {$gy - 0.9}]
        rect metal2 [expr {$drain - 0.1}] [expr {$gy - 2.15}] [expr {$drain + 0.1}] [expr {$gy - 0.9}]
        rect metal1 [expr {$x - 0.215}] [expr {$gy + 1.02}] [expr {$x + 0.215}] [expr {$gy + 2.2}]
        stack via3 $x [expr {$gy + 2.2}]
    }
    hline metal1 [expr {$gy - 3.5}] [expr {$xn - 0.385}] [expr {$xp - 0.125}] 0.5
    hline metal2 [expr {$gy - 2.0}] [expr {$gx - 5.45}] [expr {$xp + 0.355}] 0.3
    via via2 [expr {$gx - 5.0}] [expr {$gy - 2.0}]
    via via3 [expr {$gx - 5.0}] [expr {$gy - 2.0}]

    # virtual ground from the sources up to the bus
    stack via5 [expr {$gx + 1.0}] [expr {$gy - 3.5}]
    vline metal6 [expr {$gx + 1.0}] [expr {$gy - 3.5}] $bus_y $vg_width

    # substrate tie, held at vss and joined to the dummy ring
    set tie [expr {$gx - 0.8}]
    rect psd [expr {$tie - 0.4}] [expr {$gy - 1.2}] [expr {$tie + 0.4}] [expr {$gy + 1.2}]
    rect psc [expr {$tie - 0.15}] [expr {$gy - 1.0}] [expr {$tie + 0.15}] [expr {$gy + 1.0}]
    rect metal1 [expr {$tie - 0.3}] [expr {$gy - 1.2}] [expr {$tie + 0.3}] [expr {$gy + 1.2}]
    stack via4 $tie $gy
    vline metal5 $tie $gy [expr {[row_y -1] - $plate - $tab + 0.5}] 2.0
    if {$side eq "p"} {
        pin vss metal1 [expr {$tie - 0.3}] [expr {$gy - 1.2}] [expr {$tie + 0.3}] [expr {$gy + 1.2}]
    }

    # n-well of the pmos with its tie to vdd
    set well [expr {$gx + 5.0}]
    rect nwell [expr {$gx + 1.2}] [expr {$gy - 2.0}] [expr {$gx + 6.2}] [expr {$gy + 2.0}]
    rect nsd [expr {$well - 0.4}] [expr {$gy - 1.2}] [expr {$well + 0.4}] [expr {$gy + 1.2}]
    rect nsc [expr {$well - 0.15}] [expr {$gy - 1.0}] [expr {$well + 0.15}] [expr {$gy + 1.0}]
    rect metal1 [expr {$well - 0.3}] [expr {$gy - 1.2}] [expr {$well + 0.3}] [expr {$gy + 1.2}]
    stack via3 $well $gy

    # gate and well taps down to the control and supply lines
    foreach {net x} [list rst $xn rst_b $xp vdd $well] {
        set y [expr {$gy + [dict get $line_y $net]}]
        set from [expr {$net eq "vdd" ? $gy : $gy + 2.2}]
        vline metal4 $x $from [expr {$y - 0.45}] 0.9
        via via3 $x $y
    }
}
set flip 1

# control and supply lines from the p side's switches round the right of the array to the n side's
set k 0
foreach {net offset} $line_y {
    set start [dict get [list rst [expr {$group_x - 3.0}] rst_b [expr {$group_x + 3.0}] vdd [expr {$group_x + 5.0}]] $net]
    set x [expr {$line_x + 2.0 * $k}]
    set low [expr {$group_y + $offset}]
    hline metal3 $low [expr {$start - 0.45}] [expr {$x + 0.5}] 1.0
    vline metal3 $x [expr {$low - 0.5}] [expr {0.5 - $low}] 1.0
    hline metal3 [expr {-$low}] [expr {-$start - 0.45}] [expr {$x + 0.5}] 1.0
    pin $net metal3 [expr {$start - 0.45}] [expr {$low - 0.5}] [expr {$start + 0.45}] [expr {$low + 0.5}]
    incr k
}

select top cell
puts "int_cap: [expr {2 * [llength [join $p_units]]}] units, [llength $dummies] dummies, bounding box [box values]"
file mkdir [file dirname $gds_out]
gds write $gds_out
quit -noprompt
