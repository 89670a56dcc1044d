#!/usr/bin/env tclsh
# Turns a flat Yosys gate netlist on sg13g2 standard cells into a SPICE subcircuit
# with the kit's pin order, and the supplies on vdd and vss.

proc fail {message} {
    puts stderr "spice_netlist: $message"
    exit 1
}

if {[llength $argv] != 2} {
    puts stderr "usage: spice_netlist.tcl build/NAME.v build/NAME.spice"
    exit 2
}
lassign $argv source target
if {![info exists ::env(PDK_ROOT)]} {
    fail "PDK_ROOT is not set"
}
set library $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell

proc slurp {path} {
    if {[catch {open $path} handle]} {
        fail "cannot read $path"
    }
    set text [read $handle]
    close $handle
    return $text
}

# kit subcircuits and their pin order
set subckts [dict create]
set text [string map {"\n+" " "} [slurp $library/spice/sg13g2_stdcell.spice]]
foreach line [split $text \n] {
    if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s+(.*)$} $line -> cell pins]} {
        dict set subckts $cell [regexp -all -inline {\S+} $pins]
    }
}
if {[dict size $subckts] == 0} {
    fail "no subcircuits found in the kit's SPICE library"
}

# output pins from the kit's Verilog models, so that an unused output may float
set outputs [dict create]
set text [regsub -all {//[^\n]*} [slurp $library/verilog/sg13g2_stdcell.v] {}]
foreach chunk [split [string map {endmodule \x01} $text] \x01] {
    if {![regexp {module\s+(\w+)} $chunk -> cell]} {
        continue
    }
    foreach {-> names} [regexp -all -inline {output\s+([^;]+);} $chunk] {
        foreach name [split $names ,] {
            dict lappend outputs $cell [string trim $name]
        }
    }
}

# statements of the gate netlist
set text [slurp $source]
set text [regsub -all {/\*.*?\*/} $text {}]
set text [regsub -all {//[^\n]*} $text {}]
set statements [split $text ";"]

# a net reference: an escaped or plain identifier, a bit of one, or a constant
proc net_name {expression} {
    set expression [string trim $expression]
    if {[regexp {^\\(\S+)$} $expression -> name]} {
        return $name
    }
    if {[regexp {^[A-Za-z_][A-Za-z0-9_$]*(\[[0-9]+\])?$} $expression]} {
        return $expression
    }
    if {[regexp {^1'[bh]([01])$} $expression -> bit]} {
        set ::constants($bit) 1
        return "const$bit"
    }
    fail "unsupported net expression '$expression' (expected one bit after splitnets and hilomap)"
}

set module ""
set ports {}
set instances {}
set aliases {}
foreach statement $statements {
    set statement [string trim $statement]
    if {$statement eq "" || $statement eq "endmodule"} {
        continue
    }
    if {[regexp {^endmodule\s+(.*)$} $statement -> rest]} {
        set statement [string trim $rest]
    }
    if {[regexp {^module\s+(\S+)\s*\((.*)\)$} $statement -> name list]} {
        if {$module ne ""} {
            fail "more than one module in $source, flatten it first"
        }
        set module $name
        foreach port [split $list ,] {
            lappend ports [net_name $port]
        }
        continue
    }
    if {[regexp {^(input|output|inout|wire)\s+(.*)$} $statement -> kind rest]} {
        if {[string match {\[*} [string trim $rest]]} {
            fail "bus declaration '$statement', run splitnets first"
        }
        continue
    }
    if {[regexp {^assign\s+([^=]+)=(.+)$} $statement -> left right]} {
        lappend aliases [net_name $left] [net_name $right]
        continue
    }
    if {[regexp {^(\S+)\s+(\S+)\s*\((.*)\)$} $statement -> cell name body]} {
        set connections [dict create]
        set rest $body
        while {[regexp {^\s*,?\s*\.(\w+)\s*\((.*)$} $rest -> pin rest]} {
            if {[regexp {^\s*(\\\S+)\s*\)(.*)$} $rest -> expression rest]} {
            } elseif {[regexp {^([^)]*)\)(.*)$} $rest -> expression rest]} {
            } else {
                fail "instance $name: cannot read the connection of pin $pin"
            }
            if {[dict exists $connections $pin]} {
                fail "instance $name: pin $pin connected twice"
            }
            if {[string trim $expression] ne ""} {
                dict set connections $pin [net_name $expression]
            }
        }
        if {[string trim $rest] ne ""} {
            fail "instance $name: cannot read '[string trim $rest]' (positional connections are not supported)"
        }
        lappend instances [list $cell [net_name $name] $connections]
        continue
    }
    fail "cannot read statement '$statement'"
}
if {$module eq ""} {
    fail "no module in $source"
}

# merge assigned nets, keeping a port name where there is one
set representative [dict create]
proc find {net} {
    while {[dict exists $::representative $net]} {
        set net [dict get $::representative $net]
    }
    return $net
}
foreach {left right} $aliases {
    set left [find $left]
    set right [find $right]
    if {$left eq $right} {
        continue
    }
    if {$left in $ports && $right in $ports} {
        fail "ports $left and $right are one net, which a subcircuit cannot express"
    }
    if {$right in $ports || [string match const* $left]} {
        dict set representative $left $right
    } else {
        dict set representative $right $left
    }
}

# SPICE node names, checked for collisions
set nodes [dict create]
set taken [dict create vdd supply vss supply]
proc node {net} {
    set net [find $net]
    if {[dict exists $::nodes $net]} {
        return [dict get $::nodes $net]
    }
    if {$net in $::ports} {
        set node $net
    } else {
        set node [string map {[ _ ] {}} $net]
        regsub -all {[^A-Za-z0-9_]} $node _ node
    }
    if {[dict exists $::taken [string tolower $node]]} {
        fail "net $net maps to node $node, which is already taken"
    }
    dict set ::taken [string tolower $node] $net
    dict set ::nodes $net $node
    return $node
}
foreach port $ports {
    node $port
}

set lines [list "* $module, written by scripts/spice_netlist.tcl from [file tail $source]"]
lappend lines ".subckt $module [join $ports] vdd vss"

set used [dict create]
set dangling 0
foreach instance $instances {
    lassign $instance cell name connections
    if {![dict exists $subckts $cell]} {
        fail "instance $name: cell $cell is not in the kit's SPICE library"
    }
    set pins [dict get $subckts $cell]
    dict for {pin net} $connections {
        if {$pin ni $pins || $pin in {VDD VSS}} {
            fail "instance $name: cell $cell has no signal pin $pin"
        }
    }
    set line "X$name"
    if {[dict exists $used [string tolower $line]]} {
        fail "instance name $line is used twice"
    }
    dict set used [string tolower $line] 1
    foreach pin $pins {
        if {$pin eq "VDD"} {
            append line " vdd"
        } elseif {$pin eq "VSS"} {
            append line " vss"
        } elseif {[dict exists $connections $pin]} {
            append line " [node [dict get $connections $pin]]"
        } elseif {[dict exists $outputs $cell] && $pin in [dict get $outputs $cell]} {
            append line " unused[incr dangling]"
        } else {
            fail "instance $name: input $pin of $cell is not connected"
        }
    }
    lappend lines "$line $cell"
}

# constants that reached the netlist get their own tie cells
foreach {bit cell} {1 sg13g2_tiehi 0 sg13g2_tielo} {
    if {[info exists constants($bit)]} {
        set node [node const$bit]
        set pins [lmap pin [dict get $subckts $cell] {
            expr {$pin eq "VDD" ? "vdd" : $pin eq "VSS" ? "vss" : $node}
        }]
        lappend lines "Xtie$bit [join $pins] $cell"
    }
}

lappend lines ".ends $module"

set handle [open $target w]
puts $handle [join $lines \n]
close $handle
puts "spice_netlist: [llength $instances] cells in $module, written to $target"
