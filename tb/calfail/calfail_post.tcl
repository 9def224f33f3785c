#!/usr/bin/env tclsh
# Calibration failure testbench figures

set root [pwd]
source [file join $root tb lib hfmeas.tcl]
set folder $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)

# Refuse a run that ngspice cut short or that ran without the controller
set failure [hfmeas::log_file_failure [file join $folder run.log]]
if {$failure ne ""} {
    puts stderr "calfail: run.log: $failure"
    exit 1
}

# Load the waveforms
puts "reading [file join $folder calfail_logic.dat]"
set logic [hfmeas::read_wrdata [file join $folder calfail_logic.dat]]
puts "reading [file join $folder calfail_raw.dat]"
set raw [hfmeas::read_wrdata [file join $folder calfail_raw.dat]]
set time [dict get $logic time]

# Read the schedule
set checks {}
set windows {}
set channel [open [file join $root tb calfail calfail_schedule.txt] r]
foreach line [split [read $channel] "\n"] {
    set fields [regexp -all -inline {\S+} $line]
    if {[llength $fields] == 0 || [string index $line 0] eq "#"} {
        continue
    }
    switch -- [lindex $fields 0] {
        period { set period [expr {[lindex $fields 1] * 1e-9}] }
        first_edge { set first_edge [expr {[lindex $fields 1] * 1e-9}] }
        check { lappend checks [lindex $fields 1] [lindex $fields 2] }
        window { lappend windows [lindex $fields 1] [lindex $fields 2] }
        stop { set stop [expr {[lindex $fields 1] * 1e-9}] }
        default { error "calfail: unknown schedule line '$line'" }
    }
}
close $channel
if {[llength $checks] != 4 || [llength $windows] != 4 || ![info exists stop]} {
    error "calfail: the schedule needs two checks, two windows and the stop time"
}

# Linearize pads a cut-short run with zeros, so the unresampled data must reach the end
if {[lindex [dict get $raw time] end] < $stop - 1e-12} {
    puts stderr "calfail: the run ends at [lindex [dict get $raw time] end] s, before $stop s"
    exit 1
}
proc edge {k} {
    global period first_edge
    return [expr {$first_edge + $k * $period}]
}

# Check both flags just before each calibration's read request is taken
set raised 1
foreach {name k} $checks {
    set t [expr {[edge $k] - 1e-9}]
    set flag [hfmeas::bit [hfmeas::sample $time [dict get $logic v(cal_fail)] $t] $vdd]
    set ready [hfmeas::bit [hfmeas::sample $time [dict get $logic v(ready)] $t] $vdd]
    puts "reference $name: cal_fail $flag, ready $ready at edge $k"
    if {$flag ne "1" || $ready ne "1"} {
        set raised 0
    }
}

# Peak fuse current while reads are requested
set peak 0.0
foreach {first last} $windows {
    set peak [expr {max($peak, [hfmeas::peak [dict get $raw time] [dict get $raw ifmax] [edge $first] [edge $last]])}]
}

puts "cal_fail = $raised"
puts "read_peak_ua = [format %.3f [expr {$peak * 1e6}]]"

# Name the core that ran: 1 for the extracted layout, 0 for the schematic
puts "core_extracted = [expr {[hfmeas::core_view [file join $folder cells.spice]] eq "extracted"}]"
