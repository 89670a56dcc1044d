#!/usr/bin/env tclsh
# tclsh tests/sequencer/run.tcl, from the project root, after build/sequencer.v

set verilog $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
file mkdir build/sequencer_tb

set runs [list \
    rtl [list rtl/sequencer.sv] \
    gates [list -DGATES build/sequencer.v $verilog/sg13g2_udp.v $verilog/sg13g2_stdcell.v]]

set status 0
foreach {name sources} $runs {
    set image build/sequencer_tb/$name.vvp
    file delete -force $image
    # the kit's models draw a 'sorry' for every ifnone path, which is harmless
    if {[catch {exec iverilog -g2012 -o $image {*}$sources tests/sequencer/sequencer_tb.sv 2>@1} message]} {
        if {![file exists $image]} {
            puts "$name: compile failed\n$message"
            set status 1
            continue
        }
    }
    set log [exec vvp -n $image]
    puts "$name:"
    puts $log
    if {![regexp -line {^failures = 0$} $log] || ![regexp -line {^unknown_outputs = 0$} $log]} {
        set status 1
    }
}
exit $status
