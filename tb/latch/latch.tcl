#!/usr/bin/env tclsh
# Latched threshold testbench

set root [pwd]
source [file join $root tb latch latch_trials.tcl]
set started [clock seconds]

# Brackets around the DC threshold, each as wide as four halvings to the resolution allow.
# The margin read evaluates over two cycles, as the controller holds it, and ends as close to
# settled as the normal read.
set normal_bracket {0.995 1.043}
set margin_bracket {0.995 1.043}
set margin_cycles 2

# Fail the bench with a message
proc give_up {message} {
    puts stderr "latch: $message"
    exit 1
}

set folder [dcthresh::setting DIR]
puts "latch: corner [dcthresh::setting CORNER] in $folder"

# Calibrate by latched trials of the drawn core's replica
if {[catch {modeltrials::calibrate} code]} {
    give_up $code
}
if {$code > 63} {
    give_up "the replica latched '0' at every trial code"
}
set margin_code [expr {(2 * $code) / 3}]
puts "latch: calibrated code $code, margin code $margin_code"

# Take R_ref and the DC thresholds of column 0 at both codes
if {[catch {
    set thresholds [dcthresh::thresholds [lsort -unique -integer [list $code $margin_code]] {0}]
    set dc_normal [dict get $thresholds $code 0]
    set dc_margin [dict get $thresholds $margin_code 0]
    lassign [dcthresh::calibrate] dc_code reference
} message]} {
    give_up $message
}
puts [format "latch: DC thresholds %.1f Ohm at code %d, %.1f Ohm at code %d; reference %.1f Ohm, DC code %d" \
    $dc_normal $code $dc_margin $margin_code $reference $dc_code]

# Measure the bench row's fuse, then search the latched threshold of each read
if {[catch {
    set fuse [latchtrials::fuse_resistance $code $dc_normal]
    puts [format "latch: bench row's fuse %.2f Ohm" $fuse]
    set normal [latchtrials::search [list latchtrials::trial normal $code 1 $fuse] $dc_normal {*}$normal_bracket]
    set margin [latchtrials::search [list latchtrials::trial margin $margin_code $margin_cycles $fuse] \
        $dc_margin {*}$margin_bracket]
} message]} {
    give_up $message
}
set latch_normal [dict get $normal threshold]
set latch_margin [dict get $margin threshold]
foreach {label result} [list normal $normal margin $margin] {
    puts [format "latch: %s threshold between %.1f and %.1f Ohm after %d trials" $label \
        [dict get $result low] [dict get $result high] [llength [dict get $result trials]]]
}

puts [format "latch_normal_err_pct = %.3f" [hfmodel::percent $latch_normal $reference]]
puts [format "latch_margin_ratio = %.4f" [expr {$latch_margin / $latch_normal}]]
puts "latch_code = $code"
puts "latch_margin_code = $margin_code"
puts [format "dc_normal_err_pct = %.3f" [hfmodel::percent $dc_normal $reference]]
puts [format "dc_margin_ratio = %.4f" [expr {$dc_margin / $dc_normal}]]
puts [format "latch_normal_over_dc = %.4f" [expr {$latch_normal / $dc_normal}]]
puts [format "latch_margin_over_dc = %.4f" [expr {$latch_margin / $dc_margin}]]
puts [format "dc_normal_kohm = %.4f" [expr {$dc_normal / 1000.0}]]
puts [format "dc_margin_kohm = %.4f" [expr {$dc_margin / 1000.0}]]
puts [format "latch_normal_kohm = %.4f" [expr {$latch_normal / 1000.0}]]
puts [format "latch_margin_kohm = %.4f" [expr {$latch_margin / 1000.0}]]
puts [format "reference_kohm = %.4f" [expr {$reference / 1000.0}]]
puts [format "fuse_ohm = %.2f" $fuse]

# Say whether the run's hf_core is the drawn core's extraction
if {[catch {hfmeas::core_view [dcthresh::setting NETLIST]} view]} {
    give_up $view
}
puts "core_extracted = [expr {$view eq "extracted"}]"
puts "latch: bench took [expr {[clock seconds] - $started}] s"
