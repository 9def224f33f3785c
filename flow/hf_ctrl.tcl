#!/usr/bin/env tclsh
# hf_ctrl through the stock OpenROAD flow

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set work [file normalize [expr {$argc > 0 ? [lindex $argv 0] : [file join $root build flow run]}]]
set flow_home $::env(FLOW_HOME)
set platform [file join $flow_home platforms ihp-sg13g2]

# Start from an empty run folder, clearing only an earlier run
if {[file exists $work] && [llength [glob -nocomplain -directory $work *]]
        && ![file exists [file join $work flow.log]]} {
    puts stderr "flow: $work is not an earlier run folder, so it is left alone"
    exit 1
}
file delete -force $work
file mkdir $work
cd $work
set results [file join $work results ihp-sg13g2 hf_ctrl base]
set reports [file join $work reports ihp-sg13g2 hf_ctrl base]

# Run the flow to the final database
# The flow's own lvs target fails with this kit as installed, so it is not run.
puts "flow: hf_ctrl into $work"
set started [clock seconds]
set make [list make -f [file join $flow_home Makefile] \
    DESIGN_CONFIG=[file join $here config.mk] WORK_HOME=$work FLOW_VARIANT=base \
    NUM_CORES=1 finish]
if {[catch {exec {*}$make > [file join $work flow.log] 2>@1} message]} {
    puts stderr "flow: make failed ($message), see [file join $work flow.log]"
    exit 1
}
puts "flow: routed in [expr {[clock seconds] - $started}] s"

# Time and check the final database, one corner at a time
foreach {corner liberty} [list \
        slow [file join $platform lib sg13g2_stdcell_slow_1p08V_125C.lib] \
        fast [file join $platform lib sg13g2_stdcell_fast_1p32V_m40C.lib]] {
    set ::env(HF_CORNER) $corner
    set ::env(HF_LIBERTY) $liberty
    set ::env(HF_SDC) [file join $here hf_ctrl.sdc]
    set ::env(HF_RESULTS) $results
    set ::env(HF_REPORTS) $reports
    set log [file join $work sta_$corner.log]
    if {[catch {exec openroad -no_init -no_splash -exit [file join $here hf_ctrl_sta.tcl] \
            > $log 2>@1} message]} {
        puts stderr "flow: timing at $corner failed ($message), see $log"
        exit 1
    }
    puts "flow: timed at $corner"
}
puts "flow: done in [expr {[clock seconds] - $started}] s, reports in $reports"
