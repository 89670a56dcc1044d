#!/usr/bin/env tclsh
# tclsh scripts/sequencer_flow.tcl [FOLDER], from the project root
# tclsh scripts/sequencer_flow.tcl --read FOLDER/orfs prints the figures of a finished run

proc fail {message} {
    puts stderr "sequencer_flow: $message"
    exit 1
}

# a metric of the flow's json, which holds one flat object
proc metric {path key} {
    if {[catch {open $path} handle]} {
        fail "cannot read $path"
    }
    set text [read $handle]
    close $handle
    set number {-?[0-9]+(?:\.[0-9]*)?(?:[eE][-+]?[0-9]+)?}
    set matches [regexp -all -inline "\"$key\"\\s*:\\s*($number)\\s*\[,\}\]" $text]
    if {[llength $matches] != 2} {
        fail "no single number for $key in $path"
    }
    set value [lindex $matches 1]
    # an unconstrained design reports a slack of about 1e30
    if {abs($value) >= 1e29} {
        fail "$key in $path is $value, which means nothing was timed"
    }
    return $value
}

proc read_figures {orfs} {
    set logs $orfs/logs/ihp-sg13g2/sequencer/base
    set setup [metric $logs/6_report.json finish__timing__setup__ws]
    set hold [metric $logs/6_report.json finish__timing__hold__ws]
    set violations [metric $logs/5_2_route.json detailedroute__route__drc_errors]
    if {![string is integer -strict $violations] || $violations < 0} {
        fail "route violation count '$violations' is not a count"
    }
    puts [format "setup_slack_ns = %.4f" $setup]
    puts [format "hold_slack_ns = %.4f" $hold]
    puts "route_violations = $violations"
}

if {[lindex $argv 0] eq "--read"} {
    if {[llength $argv] != 2} {
        fail "usage: sequencer_flow.tcl --read FOLDER/orfs"
    }
    read_figures [file normalize [lindex $argv 1]]
    exit 0
}

# run folder
if {[llength $argv] == 1} {
    set work [lindex $argv 0]
} elseif {[llength $argv] == 0 && [info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
    set work $::env(SIGNOFF_DIR)
} else {
    fail "usage: sequencer_flow.tcl FOLDER (or with SIGNOFF_DIR set)"
}
set work [file normalize $work]
set root [file normalize [file dirname [info script]]/..]
if {![info exists ::env(FLOW_HOME)] || $::env(FLOW_HOME) eq ""} {
    set ::env(FLOW_HOME) /opt/orfs/flow
}
set flow [file normalize $::env(FLOW_HOME)]
# build/ is the one place in the project that takes generated files, signoff's run folders too
foreach {tree name} [list $root "the project" $flow "FLOW_HOME"] {
    if {($work eq $tree || [string match $tree/* $work]) && ![string match $root/build/* $work]} {
        fail "$work lies inside $name outside build/; give the flow a folder of its own"
    }
}

# tools and kit
if {![file exists $flow/Makefile]} {
    fail "no ORFS Makefile in $flow"
}
if {![info exists ::env(PDK_ROOT)] || ![file isdirectory $::env(PDK_ROOT)/ihp-sg13g2]} {
    fail "PDK_ROOT does not hold ihp-sg13g2"
}
foreach tool {make openroad yosys klayout} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not on the PATH"
    }
}

# a fresh run
# The flow works in its own subfolder, which is replaced only if an earlier run left it.
set orfs $work/orfs
set marker $orfs/sequencer_flow.run
if {[file exists $orfs] && ![file exists $marker]} {
    fail "$orfs holds something other than an earlier run"
}
file delete -force $orfs
file mkdir $orfs/home $orfs/runtime
close [open $marker w]
file attributes $orfs/runtime -permissions 0700

# KLayout and Qt write under HOME and XDG_RUNTIME_DIR, so both stay in the run folder.
# An outer make's job server is dropped, so the flow keeps to its two cores.
set ::env(HOME) $orfs/home
set ::env(XDG_RUNTIME_DIR) $orfs/runtime
set ::env(QT_QPA_PLATFORM) offscreen
foreach name {MAKEFLAGS MFLAGS MAKELEVEL} {
    unset -nocomplain ::env($name)
}

# flow
# The CPU time is that of every process the flow started and waited for.
proc child_seconds {} {
    set handle [open /proc/self/stat]
    set text [read $handle]
    close $handle
    set fields [split [string range $text [expr {[string last ")" $text] + 2}] end] " "]
    return [expr {[lindex $fields 13] + [lindex $fields 14]}]
}
set ticks [exec getconf CLK_TCK]
set cpu_start [child_seconds]
set wall_start [clock milliseconds]
set log $orfs/flow.log
set status [catch {
    exec make -C $orfs -f $flow/Makefile FLOW_HOME=$flow DESIGN_CONFIG=$root/flow/config.mk \
        WORK_HOME=$orfs NUM_CORES=2 OPENROAD_EXE=[auto_execok openroad] \
        YOSYS_EXE=[auto_execok yosys] finish >& $log
} message]
set cpu [expr {([child_seconds] - $cpu_start) / double($ticks)}]
set wall [expr {([clock milliseconds] - $wall_start) / 1000.0}]
puts [format "sequencer_flow: %.0f s of CPU time, %.0f s of wall time, log in %s" $cpu $wall $log]
if {$status} {
    fail "the flow failed (see $log)"
}

# errors in the logs
set errors {}
foreach path [list $log {*}[glob -nocomplain $orfs/logs/ihp-sg13g2/sequencer/base/*.log]] {
    set handle [open $path]
    foreach line [split [read $handle] \n] {
        if {[regexp {^(\[ERROR|Error:|ERROR:)} $line]} {
            lappend errors "[file tail $path]: $line"
        }
    }
    close $handle
}
if {[llength $errors]} {
    fail "the flow's logs show errors:\n[join [lrange $errors 0 9] \n]"
}

read_figures $orfs
