#!/usr/bin/env tclsh
# tclsh benches/sequencer.tcl, from the project root, after build/sequencer.v

set verilog $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
set folder [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : "build/sequencer_tb"}]
file mkdir $folder

set runs [list \
    rtl [list rtl/sequencer.sv] \
    gates [list -DGATES build/sequencer.v $verilog/sg13g2_udp.v $verilog/sg13g2_stdcell.v]]

# a run that does not compile or prints no count stops the bench, since no figure can stand for it
set failures 0
set unknown_outputs 0
foreach {name sources} $runs {
    foreach source $sources {
        if {![string match -* $source] && ![file exists $source]} {
            puts stderr "sequencer: $source is missing"
            exit 1
        }
    }
    set image $folder/$name.vvp
    file delete -force $image
    # the kit's models draw a 'sorry' for every ifnone path, which is harmless
    if {[catch {exec iverilog -g2012 -o $image {*}$sources tests/sequencer/sequencer_tb.sv 2>@1} message]} {
        if {![file exists $image]} {
            puts stderr "sequencer: $name does not compile\n$message"
            exit 1
        }
    }
    if {[catch {exec vvp -n $image} log]} {
        puts stderr "sequencer: $name stopped\n$log"
        exit 1
    }
    puts "$name:\n[regsub -all -line {^} $log {  }]"
    foreach count {failures unknown_outputs} {
        if {![regexp -line "^$count = (\\d+)\$" $log -> value]} {
            puts stderr "sequencer: $name printed no $count"
            exit 1
        }
        incr $count $value
    }
}

puts "failures = $failures"
puts "unknown_outputs = $unknown_outputs"
