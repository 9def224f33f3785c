#!/usr/bin/env tclsh
# hf_ctrl stock-flow testbench

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root tb lib logicmeas.tcl]

# Run in the sign-off folder when there is one
if {[info exists ::env(SIGNOFF_DIR)]} {
    set work [file join [file normalize $::env(SIGNOFF_DIR)] flow]
} else {
    set work [file join $root build flow run]
}

# Route and time the controller
puts "flow: running flow/hf_ctrl.tcl in $work"
set channel [open "|tclsh [list [file join $root flow hf_ctrl.tcl]] [list $work] 2>@1" r]
while {[gets $channel line] >= 0} {
    puts $line
}
if {[catch {close $channel} message]} {
    puts stderr "flow: the flow script failed: $message"
    exit 1
}

# Read the figures from the run's reports
set reports [file join $work reports ihp-sg13g2 hf_ctrl base]
set logs [file join $work logs ihp-sg13g2 hf_ctrl base]
if {[catch {
    set violations [logicmeas::flow_violations $reports $logs]
    set slow [logicmeas::corner_slack $reports slow]
    set fast [logicmeas::corner_slack $reports fast]
} message]} {
    puts stderr "flow: $message"
    exit 1
}

puts "violations = $violations"
puts "slack_slow_ns = [format %.4f $slow]"
puts "slack_fast_ns = [format %.4f $fast]"
