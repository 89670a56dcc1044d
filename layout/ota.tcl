# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/ota.tcl
# Run from the project's root. Writes build/layout/ota.gds without EXTBlock over the resistors and
# without nSD over rhigh, which scripts/extblock.py adds.

set gds_out build/layout/ota.gds
drc off

# passive devices from the kit, each in a cell of its own
# Port labels are left out, so that the flattened layout keeps only the top cell's labels.
proc kit_cell {name device parameters} {
    load $name
    units microns
    sg13g2::${device}_draw [dict merge [sg13g2::${device}_defaults] $parameters {doports 0}]
}

set miller_width 27.6
set miller_length 27.6
kit_cell ota_miller_cap cap_cmim [list w $miller_width l $miller_length]
kit_cell ota_sense_cap cap_cmim {w 14 l 14}
set zero_length 14
kit_cell ota_zero_res rppd [list w 2 l $zero_length guard 0 bar 0]
# RSP and RSN are four straight rhigh segments in series each
set sense_segments 4
set segment_length [expr {190.0 / $sense_segments}]
kit_cell ota_sense_res rhigh [list w 0.5 l $segment_length guard 0 bar 0]

load ota
units microns

proc rect {layer x1 y1 x2 y2} {
    box [format %.3f [expr {min($x1, $x2)}]] [format %.3f [expr {min($y1, $y2)}]] \
        [format %.3f [expr {max($x1, $x2)}]] [format %.3f [expr {max($y1, $y2)}]]
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc pin {name layer x1 y1 x2 y2} {
    box [format %.3f $x1] [format %.3f $y1] [format %.3f $x2] [format %.3f $y2]
    label $name c $layer
    port make
}

proc place {cell x y} {
    box [format %.3f $x] [format %.3f $y] [format %.3f $x] [format %.3f $y]
    getcell $cell child 0 0
}

# one via between two metals, with pads on both
proc via {upper x y} {
    set metals {via1 {metal1 metal2} via2 {metal2 metal3} via3 {metal3 metal4} via4 {metal4 metal5} via5 {metal5 metal6}}
    if {$upper eq "via5"} {
        square metal5 $x $y 1.2
        square metal6 $x $y 1.9
        square via5 $x $y 1.0
        return
    }
    foreach metal [dict get $metals $upper] {
        square $metal $x $y 0.6
    }
    square $upper $x $y 0.4
}

# vias from one metal to another at one place
proc stack {from to x y} {
    set order {metal1 metal2 metal3 metal4 metal5 metal6}
    set a [lsearch $order $from]
    set b [lsearch $order $to]
    for {set i [expr {min($a, $b)}]} {$i < max($a, $b)} {incr i} {
        via via[expr {$i + 1}] $x $y
    }
}

# net groups and spine positions
# Every net has one vertical Metal3 spine. Rows reach it on Metal2 tracks and the passive devices
# on Metal4. Shared nets run in a band about the axis, the nets of the p side just left of it and
# those of the n side mirror them on the right, which keeps the tracks short.
set p_nets {inp stage1p cascp outp millerp}
set n_nets {inn stage1n cascn outn millern}
set shared_nets {vss tail ibias nbias vcasc cx cmfb cmref cmtail sense vcm guard guardfoot en en_b vdd}
set spine_pitch 1.2
set k 0
foreach net $shared_nets {
    dict set spine $net [expr {($k - ([llength $shared_nets] - 1) / 2.0) * $spine_pitch}]
    incr k
}
set centre_band [expr {[llength $shared_nets] * $spine_pitch / 2.0 + 1.0}]

proc spine_x {net} {
    return [dict get $::spine $net]
}

# record the height a spine must reach
proc reach {net y} {
    dict lappend ::reaches $net $y
}

# Metal2 track at y from x1 to x2 and on to the spine, with a via onto it
set track_width 0.4
set track_pitch 0.8
proc track {net y x1 x2} {
    set xs [spine_x $net]
    set left [expr {min($x1, $x2, $xs) - 0.3}]
    set right [expr {max($x1, $x2, $xs) + 0.3}]
    rect metal2 $left [expr {$y - $::track_width / 2}] $right [expr {$y + $::track_width / 2}]
    square via2 $xs $y 0.4
    reach $net $y
}

# Metal4 from a point to the spine, for the passive devices
proc feed {net x y} {
    set xs [spine_x $net]
    rect metal4 [expr {min($x, $xs) - 0.3}] [expr {$y - 0.3}] [expr {max($x, $xs) + 0.3}] [expr {$y + 0.3}]
    via via3 $xs $y
    reach $net $y
}

# MOS rows
# An island is one strip of diffusion: a width, a length and its nets in order, column, gate,
# column and so on. Gates are contacted below the strip, columns run up to their tracks, and each
# row is one type on one bulk net, centred on the axis, with a tie strip along its bottom.
set contact_to_gate 0.11
set row_gap 1.5
set island_gap 1.0

proc pitch {length} {
    return [expr {$length + 0.16 + 2 * $::contact_to_gate}]
}

proc island_width {island} {
    lassign $island width length nets
    return [expr {0.3 + ([llength $nets] - 1) / 2 * [pitch $length]}]
}

proc row_width {islands} {
    set total [expr {([llength $islands] - 1) * $::island_gap}]
    foreach island $islands {
        set total [expr {$total + [island_width $island]}]
    }
    return $total
}

proc row {name type bulk y islands} {
    set diffusion [expr {$type eq "n" ? "ndiff" : "pdiff"}]
    set contact [expr {$type eq "n" ? "ndc" : "pdc"}]
    set tie [expr {$type eq "n" ? "psd" : "nsd"}]
    set tie_contact [expr {$type eq "n" ? "psc" : "nsc"}]

    set total [row_width $islands]
    set height 0
    set gate_nets {}
    set column_nets {}
    foreach island $islands {
        set height [expr {max($height, [lindex $island 0])}]
        foreach {column gate} [lindex $island 2] {
            if {$column ni $column_nets} {
                lappend column_nets $column
            }
            if {$gate ne "" && $gate ni $gate_nets} {
                lappend gate_nets $gate
            }
        }
    }
    set left [expr {-$total / 2}]
    set right [expr {$total / 2}]

    # vertical order: tie strip, gate tracks, diffusion, column tracks
    set tie_y [expr {$y + 0.5}]
    set k 0
    foreach net $gate_nets {
        dict set gate_y $net [expr {$tie_y + 1.3 + $k * $::track_pitch}]
        incr k
    }
    set bottom [expr {$tie_y + 1.3 + ($k - 1) * $::track_pitch + 1.0}]
    set top [expr {$bottom + $height}]
    set k 0
    foreach net $column_nets {
        dict set column_y $net [expr {$top + 1.0 + $k * $::track_pitch}]
        incr k
    }
    set row_top [expr {$top + 1.0 + ($k - 1) * $::track_pitch + 0.3}]

    # fingers
    set x0 $left
    foreach island $islands {
        lassign $island width length nets
        set step [pitch $length]
        set x1 [expr {$x0 + [island_width $island]}]
        rect $diffusion $x0 $bottom $x1 [expr {$bottom + $width}]
        set xc [expr {$x0 + 0.15}]
        foreach {column gate} $nets {
            rect $contact [expr {$xc - 0.08}] [expr {$bottom + 0.07}] [expr {$xc + 0.08}] [expr {$bottom + $width - 0.07}]
            set yt [dict get $column_y $column]
            rect metal1 [expr {$xc - 0.13}] [expr {$bottom + 0.07}] [expr {$xc + 0.13}] [expr {$yt + 0.2}]
            square via1 $xc $yt 0.26
            dict lappend column_x $column $xc
            if {$gate ne ""} {
                set g [expr {$xc + $step / 2}]
                set half [expr {$length / 2.0}]
                set pad [expr {max($half, 0.15)}]
                set landing [expr {$bottom - 0.25}]
                rect poly [expr {$g - $half}] [expr {$landing}] [expr {$g + $half}] [expr {$bottom + $width + 0.18}]
                rect poly [expr {$g - $pad}] [expr {$landing - 0.15}] [expr {$g + $pad}] [expr {$landing + 0.15}]
                square pc $g $landing 0.16
                set yg [dict get $gate_y $gate]
                rect metal1 [expr {$g - 0.13}] [expr {$yg - 0.2}] [expr {$g + 0.13}] [expr {$landing + 0.13}]
                square via1 $g $yg 0.26
                dict lappend gate_x $gate $g
            }
            set xc [expr {$xc + $step}]
        }
        set x0 [expr {$x1 + $::island_gap}]
    }

    # tracks
    dict for {net xs} $gate_x {
        track $net [dict get $gate_y $net] [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
    }
    dict for {net xs} $column_x {
        track $net [dict get $column_y $net] [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
    }

    # tie strip onto the bulk spine, and the well
    set xs [spine_x $bulk]
    rect $tie [expr {$left - 0.5}] [expr {$tie_y - 0.3}] [expr {$right + 0.5}] [expr {$tie_y + 0.3}]
    rect $tie_contact [expr {$left - 0.3}] [expr {$tie_y - 0.08}] [expr {$right + 0.3}] [expr {$tie_y + 0.08}]
    rect metal1 [expr {min($left - 0.35, $xs - 0.3)}] [expr {$tie_y - 0.2}] [expr {max($right + 0.35, $xs + 0.3)}] [expr {$tie_y + 0.2}]
    stack metal1 metal3 $xs $tie_y
    reach $bulk $tie_y
    if {$type eq "p"} {
        rect nwell [expr {$left - 1.0}] [expr {$tie_y - 0.8}] [expr {$right + 1.0}] [expr {$top + 0.5}]
    }
    dict set ::rows $name [list $left $right $y $row_top]
    return [expr {$row_top + $::row_gap}]
}

# island builders
proc repeat {count pattern} {
    set out {}
    for {set i 0} {$i < $count} {incr i} {
        lappend out {*}$pattern
    }
    return $out
}

# n fingers of one device, sources at both ends
proc fingers {count source gate drain} {
    set nets [list $source]
    for {set i 0} {$i < $count} {incr i} {
        lappend nets $gate [expr {$i % 2 ? $source : $drain}]
    }
    return $nets
}

# input pair: dummy, ABBA four times, dummy, on one tail
set pair [list tail tail tail]
foreach unit [repeat 4 {p n n p}] {
    lappend pair [expr {$unit eq "p" ? "inp" : "inn"}] stage1$unit [expr {$unit eq "p" ? "inp" : "inn"}] tail
}
lappend pair tail tail

# second stage: dummy, M5, M6, dummy, mirrored about the shared vss column
set second [list vss vss vss {*}[lrange [fingers 6 vss stage1p cascp] 1 end] \
    {*}[lrange [fingers 6 vss stage1n cascn] 1 end] vss vss]

# rows from the bottom
set row_list [list \
    [list cm n vss [list \
        [list 4 4 {cmfb cmfb vss cmref cmref}] \
        [list 0.5 0.5 {cmfb en_b vss en_b cmref}] \
        [list 0.5 0.5 {vcasc en_b vss en_b nbias}] \
        [list 4 4 {stage1p cmfb vss cmfb stage1n}] \
        [list 0.5 0.5 {stage1p en_b vss en_b stage1n}] \
        [list 0.5 0.5 {sense en_b vss}] \
        [list 6.75 0.5 {vcasc vcasc cx}] \
        [list 1.2 1.2 {cx vcasc vss}] \
        [list 4 4 {guard cmref guardfoot}] \
        [list 1 0.13 {guardfoot en vss}]]] \
    [list loads n vss [list \
        [list 8 8 {stage1p nbias vss nbias stage1n nbias vss nbias stage1p nbias vss nbias stage1n}] \
        [list 8 8 {nbias nbias vss}]]] \
    [list second n vss [list \
        [list 9 0.5 [fingers 12 cascp vcasc outp]] \
        [list 6 0.3 $second] \
        [list 9 0.5 [fingers 12 cascn vcasc outn]]]] \
    [list sources p vdd [list \
        [list 8 1 [fingers 16 vdd ibias outp]] \
        [list 8 1 {ibias ibias vdd ibias vcasc}] \
        [list 0.5 0.5 {ibias en vdd en guard}] \
        [list 8 1 [fingers 8 vdd ibias tail]] \
        [list 1 0.5 {stage1p guard vdd guard stage1n}] \
        [list 8 1 {nbias ibias vdd ibias cmtail ibias vdd}] \
        [list 12 1 {vdd ibias guard}] \
        [list 8 1 [fingers 16 vdd ibias outn]]]] \
    [list pair p tail [list [list 10 1 $pair]]] \
    [list cmpair p cmtail [list \
        [list 4 1 {cmtail sense cmfb}] \
        [list 4 1 {cmtail vcm cmref vcm cmtail}] \
        [list 4 1 {cmfb sense cmtail}]]]]

set rows_half 0
foreach entry $row_list {
    set rows_half [expr {max($rows_half, [row_width [lindex $entry 3]] / 2)}]
}

# passive devices, the p side left of the axis and the n side its mirror
# From the axis outwards: the zero resistor, the Miller capacitor with the sense capacitor above
# it, then the sense resistor segments.
set miller_half_x [expr {$miller_width / 2 + 0.6}]
set miller_half [expr {$miller_length / 2 + 0.6}]
set sense_half 7.6
set segment_half [expr {$segment_length / 2 + 0.43}]
set zero_half [expr {$zero_length / 2 + 0.43}]
set segment_pitch 2.0
set inner [expr {$centre_band + [llength $p_nets] * $spine_pitch + 1.0}]
set zero_x [expr {$inner + 1.2}]
set miller_x [expr {$zero_x + 3.5 + $miller_half_x}]
set sense_x $miller_x
set first_segment [expr {$miller_x + $miller_half_x + 3.0}]
# plate tabs sit this far either side of the capacitor's centre
set miller_tab [expr {max(0.0, $miller_half_x - 2.6)}]
set outer [expr {max($first_segment + ($sense_segments - 1) * $segment_pitch + 2.0, $rows_half + 1.0)}]

set k 0
foreach net $p_nets {
    dict set spine $net [expr {-($centre_band + $k * $spine_pitch)}]
    dict set spine [lindex $n_nets $k] [expr {$centre_band + $k * $spine_pitch}]
    incr k
}

set y 0.0
foreach entry $row_list {
    set y [row {*}[lrange $entry 0 2] $y [lindex $entry 3]]
}
set base [expr {$y + 1.0}]
set lift [expr {$base + 5.0}]
set miller_y [expr {$lift + $miller_half}]
set sense_y [expr {$miller_y + $miller_half + 1.5 + $sense_half}]
set segment_y [expr {$lift + $segment_half}]
set zero_y [expr {$lift + $zero_half}]

# Metal4 levels under the passive devices, each feeding one net towards its spine
set top_plate_level [expr {$base + 1.2}]
set sense_level [expr {$base + 2.4}]
set output_level [expr {$base + 3.6}]

foreach {side sign} {p -1 n 1} {
    # Miller capacitor: plate tabs below it, the bottom plate outer and the top plate inner
    set x [expr {$sign * $miller_x}]
    place ota_miller_cap $x $miller_y
    set outer_tab [expr {$sign * ($miller_x + $miller_tab)}]
    rect metal5 [expr {$outer_tab - 0.6}] $output_level [expr {$outer_tab + 0.6}] [expr {$miller_y - $miller_half + 0.5}]
    via via4 $outer_tab $output_level
    feed out$side $outer_tab $output_level
    set inner_tab [expr {$sign * ($miller_x - $miller_tab)}]
    set top_tab $top_plate_level
    rect metal6 [expr {$inner_tab - 0.95}] $top_tab [expr {$inner_tab + 0.95}] [expr {$miller_y - $miller_half + 1.5}]
    via via5 $inner_tab $top_tab
    via via4 $inner_tab $top_tab
    feed miller$side $inner_tab $top_tab

    # sense capacitor: top plate on the output, outer; bottom plate on sense, inner
    set x [expr {$sign * $sense_x}]
    place ota_sense_cap $x $sense_y
    set tab_y [expr {$sense_y + $sense_half + 1.5}]
    set outer_tab [expr {$sign * ($sense_x + $sense_half - 2.0)}]
    rect metal6 [expr {$outer_tab - 0.95}] [expr {$sense_y + $sense_half - 1.5}] [expr {$outer_tab + 0.95}] [expr {$tab_y + 1.5}]
    via via5 $outer_tab [expr {$tab_y + 1.5}]
    via via4 $outer_tab [expr {$tab_y + 1.5}]
    feed out$side $outer_tab [expr {$tab_y + 1.5}]
    set inner_tab [expr {$sign * ($sense_x - $sense_half + 2.0)}]
    rect metal5 [expr {$inner_tab - 0.6}] [expr {$sense_y + $sense_half - 0.5}] [expr {$inner_tab + 0.6}] $tab_y
    via via4 $inner_tab $tab_y
    feed sense $inner_tab $tab_y

    # sense resistor: segments joined alternately over the top and under the bottom, the output
    # at the inner end
    set ends {}
    for {set i 0} {$i < $sense_segments} {incr i} {
        set x [expr {$sign * ($first_segment + $i * $segment_pitch)}]
        place ota_sense_res $x $segment_y
        lappend ends $x
    }
    set top_end [expr {$segment_y + $segment_half - 0.25}]
    set bottom_end [expr {$segment_y - $segment_half + 0.25}]
    for {set i 0} {$i + 1 < $sense_segments} {incr i} {
        set y [expr {$i % 2 ? $bottom_end : $top_end}]
        rect metal2 [lindex $ends $i] [expr {$y - 0.18}] [lindex $ends $i+1] [expr {$y + 0.18}]
    }
    set last_end [expr {$sense_segments % 2 ? $top_end : $bottom_end}]
    stack metal2 metal4 [lindex $ends 0] $output_level
    rect metal2 [expr {[lindex $ends 0] - 0.18}] $output_level [expr {[lindex $ends 0] + 0.18}] $bottom_end
    feed out$side [lindex $ends 0] $output_level
    if {$last_end > $segment_y} {
        error "the sense end of the resistor must be at the bottom, so the segment count must be even"
    }
    set sense_end $sense_level
    stack metal2 metal4 [lindex $ends end] $sense_end
    rect metal2 [expr {[lindex $ends end] - 0.18}] $sense_end [expr {[lindex $ends end] + 0.18}] $last_end
    feed sense [lindex $ends end] $sense_end

    # zero resistor: stage 1 at the bottom, the Miller node at the top
    set x [expr {$sign * $zero_x}]
    place ota_zero_res $x $zero_y
    set y [expr {$zero_y - $zero_half + 0.3}]
    stack metal2 metal4 $x $y
    feed stage1$side $x $y
    set y [expr {$zero_y + $zero_half - 0.3}]
    stack metal2 metal4 $x $y
    feed miller$side $x $y
}

# substrate ties around the passive devices
rect psd [expr {-$outer + 1.0}] [expr {$base - 0.3}] [expr {$outer - 1.0}] [expr {$base + 0.3}]
rect psc [expr {-$outer + 1.2}] [expr {$base - 0.08}] [expr {$outer - 1.2}] [expr {$base + 0.08}]
rect metal1 [expr {-$outer + 1.15}] [expr {$base - 0.2}] [expr {$outer - 1.15}] [expr {$base + 0.2}]
stack metal1 metal3 [spine_x vss] $base
reach vss $base

# spines, and the ports at their lower ends
set ports {inp inn outp outn vcm ibias en en_b vdd vss}
dict for {net ys} $reaches {
    set x [spine_x $net]
    set width [expr {$net in {vdd vss} ? 1.0 : 0.6}]
    set low [expr {[tcl::mathfunc::min {*}$ys] - 0.5}]
    set high [expr {[tcl::mathfunc::max {*}$ys] + 0.5}]
    rect metal3 [expr {$x - $width / 2}] $low [expr {$x + $width / 2}] $high
    if {$net in $ports} {
        pin $net metal3 [expr {$x - $width / 2}] $low [expr {$x + $width / 2}] [expr {$low + 1.0}]
    }
}

# guard ring of substrate ties around the whole block, on vss
select top cell
lassign [box values] left bottom right top
set ring 1.5
set x1 [expr {$left - $ring}]
set y1 [expr {$bottom - $ring}]
set x2 [expr {$right + $ring}]
set y2 [expr {$top + $ring}]
foreach {layer grow} {psd 0.3 psc 0.08 metal1 0.2} {
    rect $layer [expr {$x1 - $grow}] [expr {$y1 - $grow}] [expr {$x2 + $grow}] [expr {$y1 + $grow}]
    rect $layer [expr {$x1 - $grow}] [expr {$y2 - $grow}] [expr {$x2 + $grow}] [expr {$y2 + $grow}]
    rect $layer [expr {$x1 - $grow}] [expr {$y1 - $grow}] [expr {$x1 + $grow}] [expr {$y2 + $grow}]
    rect $layer [expr {$x2 - $grow}] [expr {$y1 - $grow}] [expr {$x2 + $grow}] [expr {$y2 + $grow}]
}
set x [spine_x vss]
rect metal3 [expr {$x - 0.5}] $y1 [expr {$x + 0.5}] [expr {[tcl::mathfunc::min {*}[dict get $reaches vss]] - 0.5}]
stack metal1 metal3 $x $y1

select top cell
puts "ota: bounding box [box values]"
file mkdir [file dirname $gds_out]
gds write $gds_out
quit -noprompt
