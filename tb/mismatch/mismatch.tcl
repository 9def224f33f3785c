#!/usr/bin/env tclsh
# Column threshold mismatch

source [file join [pwd] tb lib hfmeas.tcl]
source [file join [pwd] tb lib dcthresh.tcl]

set columns {0 1 2 3 4 5 6 7}

# Calibrate the replica and sweep all eight columns in one run; the replica and column 0
# are the run's hf_core, the other columns hf_colio
puts "mismatch: calibrating the replica and sweeping [llength $columns] columns in $env(SIGNOFF_DIR)"
if {[catch {dcthresh::calibrated_thresholds $columns} result]} {
    puts stderr "mismatch: $result"
    exit 1
}
lassign $result code rref thresholds
puts [format "mismatch: replica code %d, reference %.1f Ohm" $code $rref]

# Compare each column with the replica's own reference
set errors {}
foreach c $columns {
    set threshold [dict get $thresholds $c]
    set error_pct [expr {($threshold - $rref) / $rref * 100.0}]
    puts [format "mismatch: column %d threshold %.1f Ohm, %+.2f%%" $c $threshold $error_pct]
    lappend errors $error_pct
}

if {[catch {hfmeas::worst $errors} worst]} {
    puts stderr "mismatch: $worst"
    exit 1
}
puts [format "worst_err_pct = %.3f" $worst]
puts "code = $code"

# The replica and column 0 are the run's hf_core: say whether it is the drawn core's extraction
if {[catch {hfmeas::core_view [dcthresh::setting NETLIST]} view]} {
    puts stderr "mismatch: $view"
    exit 1
}
puts "core_extracted = [expr {$view eq "extracted"}]"
