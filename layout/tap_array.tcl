# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/tap_array.tcl
# Run from the project's root. Writes build/layout/tap_array.gds without EXTBlock, which
# scripts/extblock.py adds.

set gds_out build/layout/tap_array.gds

# driver sizes from the cell description, whose resistors are drawn below
source layout/sizes.tcl
read_sizes cells/tap_array.tcl

proc rect {layer x1 y1 x2 y2} {
    box [format %.3f $x1] [format %.3f $y1] [format %.3f $x2] [format %.3f $y2]
    paint $layer
}

proc pin {name layer x1 y1 x2 y2} {
    box [format %.3f $x1] [format %.3f $y1] [format %.3f $x2] [format %.3f $y2]
    label $name c $layer
    port make
}

drc off
cellname rename (UNNAMED) tap_array
load tap_array
units microns

# array grid
set pitch 3.0
set width [um $rppd_width]
set row_pitch 1.6
set top_row0 100.0
set bottom_row0 -100.0
set resistors 0

# joint and driver tracks, stubs and the virtual-ground rows
set track_width 1.0
set stub_width 1.0
set riser_width 1.0
set shield_width 1.0
set vg_width 5.0
set vg_gap 1.0

proc row_y {band row} {
    if {$band eq "top"} {
        return [expr {$::top_row0 + $row * $::row_pitch}]
    }
    return [expr {$::bottom_row0 - $row * $::row_pitch}]
}

# rppd body from y1 to y2 with its end contacts; returns the two contact centres
proc segment {x y1 y2} {
    incr ::resistors
    set half [expr {$::width / 2}]
    rect pres [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
    foreach {edge sign} [list $y2 1 $y1 -1] {
        set near [expr {$edge + $sign * 0.2}]
        set far [expr {$edge + $sign * 0.36}]
        rect poly [expr {$x - $half}] $edge [expr {$x + $half}] [expr {$edge + $sign * 0.43}]
        rect pc [expr {$x - $half + 0.07}] [expr {min($near, $far)}] [expr {$x + $half - 0.07}] [expr {max($near, $far)}]
        rect metal1 [expr {$x - $half + 0.02}] [expr {min($near, $far)}] [expr {$x + $half - 0.02}] [expr {max($near, $far)}]
    }
    return [list [expr {$y2 + 0.28}] [expr {$y1 - 0.28}]]
}

# Every via is a 0.7 um square, which Magic fills with two by two cuts, inside a 0.9 um pad.
proc via {layer x y} {
    set pads {via1 {metal1 metal2} via2 {metal2 metal3} via3 {metal3 metal4} via4 {metal4 metal5}}
    foreach metal [dict get $pads $layer] {
        rect $metal [expr {$x - 0.45}] [expr {$y - 0.45}] [expr {$x + 0.45}] [expr {$y + 0.45}]
    }
    rect $layer [expr {$x - 0.35}] [expr {$y - 0.35}] [expr {$x + 0.35}] [expr {$y + 0.35}]
}

# one cut, between the 0.51 um fingers of a driver
proc cut {layer x y} {
    rect $layer [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# via stack from metal1 up to the metal of a via layer
proc stack {top x y} {
    foreach layer {via1 via2 via3 via4} {
        via $layer $x $y
        if {$layer eq $top} {
            return
        }
    }
}

# metal1 from a contact centre to a row, and a via1 onto the row
proc stub {x from to} {
    set extra [expr {$to > $from ? 0.45 : -0.45}]
    set half [expr {$::stub_width / 2}]
    rect metal1 [expr {$x - $half}] [expr {min($from, $to + $extra)}] [expr {$x + $half}] [expr {max($from, $to + $extra)}]
    via via1 $x $to
}

proc track {layer y x1 x2 {width {}}} {
    if {$width eq ""} {
        set width $::track_width
    }
    set half [expr {$width / 2}]
    rect $layer [expr {min($x1, $x2) - 0.5}] [expr {$y - $half}] [expr {max($x1, $x2) + 0.5}] [expr {$y + $half}]
}

# column order
# Each tap has half of its segments on either side of the centre, p and n of one tap side by
# side, so a mirror of one half about the centre puts every tap's centroid on the centre.
set slots {}
foreach i {0 1 2 3 4 5 6 7} {
    set count [expr {[lindex $tap_segments $i] / 2}]
    if {2 * $count != [lindex $tap_segments $i]} {
        error "tap $i has [lindex $tap_segments $i] segments, and the mirrored order needs an even count"
    }
    for {set j 0} {$j < $count} {incr j} {
        lappend slots [list [expr {($j + 0.5) / $count + 0.001 * $i}] $i $j]
    }
}
set half {}
foreach slot [lsort -real -index 0 $slots] {
    lassign $slot position i j
    if {($i + $j) % 2} {
        lappend half [list tap n $i] [list tap p $i]
    } else {
        lappend half [list tap p $i] [list tap n $i]
    }
}

# Rin strings of two segments in the centre, p n n p on the left and the mirror on the right,
# so that both sides share the centroid of the array
if {$rin_segments != 2 || $rin_strings % 2} {
    error "rin is drawn as an even number of strings of two segments joined over the top"
}
set rin_left {}
set rin_right {}
for {set string 1} {2 * $string <= $rin_strings} {incr string} {
    set mirror [expr {$string + $rin_strings / 2}]
    foreach {side segment} {p 1 n 1 n 2 p 2} {
        lappend rin_left [list rin $side $string $segment]
        lappend rin_right [list rin $side $mirror $segment]
    }
}
set columns [list {dummy} {dummy}]
lappend columns {*}[lreverse $half] {*}$rin_left {*}[lreverse $rin_right] {*}$half {dummy} {dummy}
set last [expr {[llength $columns] - 1}]
set right [expr {$last * $pitch}]

# drivers, p0 n0 p1 n1 and so on, under the array
set spread [expr {$right / 16.0}]
set drivers {}
foreach i {0 1 2 3 4 5 6 7} {
    foreach side {p n} {
        set x [expr {(floor((([llength $drivers] + 0.5) * $spread) / $pitch) + 0.5) * $pitch}]
        dict set riser $side$i [expr {$x + $pitch}]
        lappend drivers [list $side $i $x]
    }
}

# resistor columns
set dummy_half [expr {[um $dummy_length] / 2}]
set rin_half [expr {[um $rin_length] / 2}]
set k 0
foreach column $columns {
    set x [expr {$k * $pitch}]
    switch [lindex $column 0] {
        dummy {
            lassign [segment $x -$dummy_half $dummy_half] top bottom
            set strap [expr {$k < 2 ? -3.0 : $right + 3.0}]
            foreach y [list $top $bottom] {
                rect metal1 [expr {min($x, $strap)}] [expr {$y - 0.16}] [expr {max($x, $strap)}] [expr {$y + 0.16}]
            }
        }
        tap {
            lassign $column kind side i
            set half_length [expr {[um [lindex $tap_length $i]] / 2}]
            dict lappend chain $side$i [list $k {*}[segment $x -$half_length $half_length]]
        }
        rin {
            lassign $column kind side string segment
            dict set rin_segment $side$string $segment [list $x {*}[segment $x -$rin_half $rin_half]]
        }
    }
    incr k
}

# vertical order below the array
# The virtual-ground rows lie on Metal5 below the tap rows, each between vss shields, so that
# no joint runs beside them.
set band_low [expr {[row_y bottom 17] - $track_width / 2}]
set y [expr {$band_low - $vg_gap}]
foreach name {shield_tap vgp shield_vg vgn shield_driver} {
    set size [expr {[string match shield* $name] ? $shield_width : $vg_width}]
    dict set level $name [expr {$y - $size / 2}]
    set y [expr {$y - $size - $vg_gap}]
}
set vss_y [expr {$y - 2.0}]
set centre [expr {$right / 2}]
set vg_shields {}

# virtual-ground end of a tap or string, down to its row on Metal5
proc vg_end {side x bottom} {
    set y [dict get $::level vg$side]
    set half [expr {$::stub_width / 2}]
    rect metal1 [expr {$x - $half}] [expr {$y - 0.45}] [expr {$x + $half}] $bottom
    stack via4 $x $y
    dict lappend ::vg_ends $side $x
    foreach gap [list [expr {$x - $::pitch / 2}] [expr {$x + $::pitch / 2}]] {
        if {![dict exists $::vg_shields $gap] || [dict get $::vg_shields $gap] < $bottom} {
            dict set ::vg_shields $gap $bottom
        }
    }
}

# input resistors
# The two segments of a string are joined over the top, the input end goes to the input row
# of its side and the other end to its virtual-ground row.
dict for {name segments} $rin_segment {
    set side [string index $name 0]
    lassign [dict get $segments 1] x1 top1 bottom1
    lassign [dict get $segments 2] x2 top2 bottom2
    set row [expr {$side eq "p" ? 0 : 1}]
    set y [row_y top $row]
    stub $x1 $top1 $y
    stub $x2 $top2 $y
    track metal2 $y $x1 $x2
    stub $x1 $bottom1 [row_y bottom $row]
    dict lappend input_ends $side $x1
    vg_end $side $x2 $bottom2
}

# inputs at the centre
foreach {side row} {p 0 n 1} {
    set y [row_y bottom $row]
    set ends [dict get $input_ends $side]
    track metal2 $y [tcl::mathfunc::min {*}$ends] [tcl::mathfunc::max {*}$ends]
    pin in$side metal2 [expr {$centre - 0.5}] [expr {$y - $track_width / 2}] [expr {$centre + 0.5}] [expr {$y + $track_width / 2}]
}

# tap chains
# Segments of a tap are joined in order of position, alternately over the top and under the
# bottom, each tap on its own row. The end nearer its driver goes to the driver on metal4 and
# the other end to the virtual ground.
dict for {name segments} $chain {
    set xr [dict get $riser $name]
    if {abs([lindex $segments 0 0] * $pitch - $xr) > abs([lindex $segments end 0] * $pitch - $xr)} {
        dict set chain $name [lreverse $segments]
    }
    lappend vg_columns [expr {[lindex [dict get $chain $name] end 0] * $pitch}]
}

# A riser in the gap beside a virtual-ground stub couples its tap to that ground alone by up to
# 0.5 fF, so each riser takes the nearest gap with no such stub on either side.
proc clear_of {x columns} {
    foreach column $columns {
        if {abs($column - $x) < $::pitch} {
            return 0
        }
    }
    return 1
}

lappend vg_columns {*}[dict get $vg_ends p] {*}[dict get $vg_ends n]
dict for {name xr} $riser {
    set moved {}
    foreach step {0 -2 1 -3 2 -4 3} {
        if {[clear_of [expr {$xr + $step * $pitch}] $vg_columns]} {
            set moved [expr {$xr + $step * $pitch}]
            break
        }
    }
    if {$moved eq ""} {
        error "no gap near the driver of $name is clear of the virtual-ground stubs"
    }
    dict set riser $name $moved
}

foreach {name segments} $chain {
    set side [string index $name 0]
    set i [string index $name 1]
    set row [expr {2 + 2 * $i + ($side eq "n")}]
    set count [llength $segments]
    set xr [dict get $riser $name]
    for {set n 0} {$n + 1 < $count} {incr n} {
        lassign [lindex $segments $n] k1 top1 bottom1
        lassign [lindex $segments $n+1] k2 top2 bottom2
        set x1 [expr {$k1 * $pitch}]
        set x2 [expr {$k2 * $pitch}]
        if {$n % 2 == 0} {
            set y [row_y top $row]
            stub $x1 $top1 $y
            stub $x2 $top2 $y
        } else {
            set y [row_y bottom $row]
            stub $x1 $bottom1 $y
            stub $x2 $bottom2 $y
        }
        track metal2 $y $x1 $x2
    }

    # driver end
    lassign [lindex $segments 0] k top bottom
    set x [expr {$k * $pitch}]
    set y [row_y bottom $row]
    stub $x $bottom $y
    stack via3 $x $y
    track metal4 $y $x $xr
    via via3 $xr $y

    # virtual ground end
    lassign [lindex $segments end] k top bottom
    vg_end $side [expr {$k * $pitch}] $bottom
}

# virtual-ground rows, fed from the pins at the centre
foreach side {p n} {
    set y [dict get $level vg$side]
    set ends [dict get $vg_ends $side]
    track metal5 $y [tcl::mathfunc::min $centre {*}$ends] [tcl::mathfunc::max $centre {*}$ends] $vg_width
    pin vg$side metal5 [expr {$centre - 0.5}] [expr {$y - $vg_width / 2}] [expr {$centre + 0.5}] [expr {$y + $vg_width / 2}]
}

# A vss line of metal1 runs in the gap on either side of every virtual-ground stub. Without it a
# driver end beside a stub couples its tap to that ground alone by about 0.3 fF.
dict for {gap top} $vg_shields {
    set y [dict get $level shield_tap]
    rect metal1 [expr {$gap - 0.2}] [expr {$y - 0.45}] [expr {$gap + 0.2}] $top
    stack via4 $gap $y
}

# vss shields above, between and below the virtual-ground rows, tied to the straps at both ends
foreach name {shield_tap shield_vg shield_driver} {
    set y [dict get $level $name]
    foreach strap [list -3.0 [expr {$right + 3.0}]] {
        stack via4 $strap $y
    }
    track metal5 $y -3.0 [expr {$right + 3.0}] $shield_width
}

# the tap rows are on metal2 and metal4, so their shield is too
foreach layer {metal2 metal4} {
    track $layer [dict get $level shield_tap] -3.0 [expr {$right + 3.0}] $shield_width
}

# supply rails and ties
set nmos_top [expr {$vss_y - 1.5}]
set pmos_top [expr {$vss_y - 14.0}]
set vref_y [expr {$pmos_top - 11.5}]
set left -10.0
set far [expr {$right + 10.0}]
rect metal1 $left [expr {$vss_y - 1.0}] $far [expr {$vss_y + 1.0}]
rect psd [expr {$left + 0.5}] [expr {$vss_y - 0.4}] [expr {$far - 0.5}] [expr {$vss_y + 0.4}]
rect psc [expr {$left + 0.6}] [expr {$vss_y - 0.15}] [expr {$far - 0.6}] [expr {$vss_y + 0.15}]
pin vss metal1 $left [expr {$vss_y - 1.0}] [expr {$left + 2.0}] [expr {$vss_y + 1.0}]
foreach strap [list -3.0 [expr {$right + 3.0}]] {
    rect metal1 [expr {$strap - 0.5}] [expr {$vss_y + 1.0}] [expr {$strap + 0.5}] [expr {$dummy_half + 0.6}]
    rect psd [expr {$strap - 0.4}] [expr {$vss_y + 0.4}] [expr {$strap + 0.4}] [expr {$dummy_half + 0.4}]
    rect psc [expr {$strap - 0.15}] [expr {$vss_y + 0.5}] [expr {$strap + 0.15}] [expr {$dummy_half + 0.3}]
}
rect nwell $left [expr {$vref_y - 1.5}] $far [expr {$pmos_top + 0.6}]
rect metal1 $left [expr {$vref_y - 1.0}] $far [expr {$vref_y + 1.0}]
rect nsd [expr {$left + 0.5}] [expr {$vref_y - 0.4}] [expr {$far - 0.5}] [expr {$vref_y + 0.4}]
rect nsc [expr {$left + 0.6}] [expr {$vref_y - 0.15}] [expr {$far - 0.6}] [expr {$vref_y + 0.15}]
pin vref metal1 $left [expr {$vref_y - 1.0}] [expr {$left + 2.0}] [expr {$vref_y + 1.0}]

# one side of an inverter, fingers across x, gate contacts towards the other side
# Returns the x of the drain columns and of the gates.
proc mosfet {type xd fingers finger_width edge rail} {
    if {$type eq "n"} {
        lassign {ndiff ndc -1} diffusion contact toward
        set far_edge [expr {$edge + $finger_width}]
    } else {
        lassign {pdiff pdc 1} diffusion contact toward
        set far_edge [expr {$edge - $finger_width}]
    }
    set low [expr {min($edge, $far_edge)}]
    set high [expr {max($edge, $far_edge)}]
    set x0 [expr {$xd - $fingers * 0.255}]
    rect $diffusion [expr {$x0 - 0.15}] $low [expr {$x0 + $fingers * 0.51 + 0.15}] $high
    set gates {}
    set drains {}
    for {set j 0} {$j <= $fingers} {incr j} {
        set x [expr {$x0 + $j * 0.51}]
        rect $contact [expr {$x - 0.08}] [expr {$low + 0.07}] [expr {$x + 0.08}] [expr {$high - 0.07}]
        rect metal1 [expr {$x - 0.13}] [expr {$low + 0.07}] [expr {$x + 0.13}] [expr {$high - 0.07}]
        if {$j % 2 == 0} {
            set from [expr {$type eq "n" ? $high - 0.07 : $low + 0.07}]
            rect metal1 [expr {$x - 0.13}] [expr {min($from, $rail)}] [expr {$x + 0.13}] [expr {max($from, $rail)}]
        } else {
            set y [expr {$edge - $toward * 0.25}]
            cut via1 $x $y
            lappend drains $x
        }
        if {$j < $fingers} {
            set g [expr {$x + 0.255}]
            set landing [expr {$edge + $toward * 0.25}]
            set outer [expr {$far_edge - $toward * 0.18}]
            rect poly [expr {$g - 0.065}] [expr {min($landing, $outer)}] [expr {$g + 0.065}] [expr {max($landing, $outer)}]
            rect poly [expr {$g - 0.15}] [expr {$landing - 0.15}] [expr {$g + 0.15}] [expr {$landing + 0.15}]
            rect pc [expr {$g - 0.08}] [expr {$landing - 0.08}] [expr {$g + 0.08}] [expr {$landing + 0.08}]
            lappend gates $g
        }
    }
    return [list $drains $gates]
}

# width of one finger, and the fingers
proc fingers {name} {
    set ng [size $name ng]
    return [list [expr {[size $name w] / double($ng)}] $ng]
}

# tap drivers
foreach driver $drivers {
    lassign $driver side i xd
    lassign [fingers MN$side$i] wn nn
    lassign [fingers MP$side$i] wp np
    set nmos_bottom [expr {$nmos_top - $wn}]
    lassign [mosfet n $xd $nn $wn $nmos_bottom $vss_y] n_drains n_gates
    lassign [mosfet p $xd $np $wp $pmos_top $vref_y] p_drains p_gates
    set gates [concat $n_gates $p_gates]
    set gate_left [expr {[tcl::mathfunc::min {*}$gates] - 0.13}]
    set gate_right [expr {[tcl::mathfunc::max {*}$gates] + 0.13}]
    rect metal1 $gate_left [expr {$pmos_top + 0.17}] $gate_right [expr {$nmos_bottom - 0.17}]
    pin g$side$i metal1 $gate_left [expr {$pmos_top + 0.17}] $gate_right [expr {$nmos_bottom - 0.17}]

    set middle [expr {($nmos_bottom + $pmos_top) / 2}]
    foreach x $n_drains {
        rect metal2 [expr {$x - 0.13}] [expr {$middle - 0.15}] [expr {$x + 0.13}] [expr {$nmos_bottom + 0.45}]
    }
    foreach x $p_drains {
        rect metal2 [expr {$x - 0.13}] [expr {$pmos_top - 0.45}] [expr {$x + 0.13}] [expr {$middle + 0.15}]
    }
    set xr [dict get $riser $side$i]
    set drain_left [tcl::mathfunc::min {*}$n_drains {*}$p_drains $xr]
    set drain_right [tcl::mathfunc::max {*}$n_drains {*}$p_drains $xr]
    rect metal2 [expr {$drain_left - 0.13}] [expr {$middle - 0.15}] [expr {$drain_right + 0.25}] [expr {$middle + 0.15}]
    via via2 $xr $middle
    set row [expr {2 + 2 * $i + ($side eq "n")}]
    set half [expr {$riser_width / 2}]
    rect metal3 [expr {$xr - $half}] [expr {$middle - 0.45}] [expr {$xr + $half}] [expr {[row_y bottom $row] + 0.45}]
}

select top cell
puts "tap_array: [llength $columns] columns, $resistors resistors, bounding box [box values]"
file mkdir [file dirname $gds_out]
gds write $gds_out
quit -noprompt
