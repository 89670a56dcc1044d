#!/usr/bin/env tclsh
# tclsh benches/sequencer.tcl, from the project root, after build/sequencer.v

set verilog $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
set folder [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : "build/sequencer_tb"}]
file mkdir $folder

set cells [list $verilog/sg13g2_udp.v $verilog/sg13g2_stdcell.v]

# the behavioural modulator around the sequencer, with the design weights and an ideal OTA
set model [list model/parameters.svh]
foreach source [lsort [glob model/*.sv]] {
    if {$source ne "model/model_tb.sv"} {
        lappend model $source
    }
}
if {[catch {exec python3 scripts/model_run.py --plusargs} design]} {
    puts stderr "sequencer: no design parameters for the model\n$design"
    exit 1
}

# run name, sources and plusargs
set runs [list \
    rtl [list rtl/sequencer.sv tests/sequencer/sequencer_words.sv tests/sequencer/sequencer_tb.sv] {} \
    gates [list -DGATES build/sequencer.v {*}$cells tests/sequencer/sequencer_words.sv tests/sequencer/sequencer_tb.sv] {} \
    model_rtl [list {*}$model rtl/sequencer.sv tests/sequencer/sequencer_words.sv tests/sequencer/modulator_tb.sv] $design \
    model_gates [list {*}$model build/sequencer.v {*}$cells tests/sequencer/sequencer_words.sv tests/sequencer/modulator_tb.sv] $design]

# a run that does not compile or prints no count stops the bench, since no figure can stand for it
set failures 0
set unknown_outputs 0
foreach {name sources plusargs} $runs {
    foreach source $sources {
        if {![string match -* $source] && ![file exists $source]} {
            puts stderr "sequencer: $source is missing"
            exit 1
        }
    }
    set image $folder/$name.vvp
    file delete -force $image
    # the kit's models draw a 'sorry' for every ifnone path, which is harmless
    if {[catch {exec iverilog -g2012 -o $image {*}$sources 2>@1} message]} {
        if {![file exists $image]} {
            puts stderr "sequencer: $name does not compile\n$message"
            exit 1
        }
    }
    if {[catch {exec vvp -n $image {*}$plusargs} log]} {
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
