#!/usr/bin/env tclsh
# Model testbench

set root [pwd]
source [file join $root tb model_trials.tcl]
set started [clock seconds]

# Fail the bench with a message
proc give_up {message} {
    puts stderr "model: $message"
    exit 1
}

set folder [dcthresh::setting DIR]
set corner [dcthresh::setting CORNER]

# Build the table from block simulations at this corner
puts "model: block simulations at $corner in $folder"
if {[catch {modelblocks::table} table]} {
    give_up $table
}
set table_path [file join $folder hf_model_$corner.tbl]
hfmodel::write_table $table_path $table "tb/model.tcl from block simulations at corner $corner (make model SAVE_TABLE=1)"
puts "model: table written to $table_path"

# Calibrate the model with the controller, then read row 0 at its code and at code 32
if {[catch {
    set image [hfmodel::compile [file join $folder icarus]]
    set log [file join $folder icarus model.log]
    set run [hfmodel::parse_run [hfmodel::run_image $image $log \
        [list +table=$table_path +sweep_calibrated +sweep_mask=[format %x [expr {1 << 32}]]]]]
    set model_code [lindex [dict get $run codes] 0]
    if {[lindex [dict get $run fails] 0] != 0} {
        error "the model raised cal_fail at code $model_code"
    }
    set model_threshold [hfmodel::column_threshold [dict get $run sweeps "0 $model_code"] 0]
    set model_mid [hfmodel::column_threshold [dict get $run sweeps "0 32"] 0]
} message]} {
    give_up $message
}
puts [format "model: calibrated code %d, threshold %.1f Ohm, %.1f Ohm at code 32" $model_code $model_threshold $model_mid]

# Calibrate the transistors by latched trials of the drawn core's replica
if {[catch {modeltrials::calibrate} code]} {
    give_up $code
}
if {$code > 63} {
    give_up "the replica latched '0' at every trial code"
}
puts "model: transistor calibration code $code"

# Sweep a bench fuse on a column at that code and at code 32, and calibrate the replica by DC
if {[catch {
    set thresholds [dcthresh::thresholds [lsort -unique -integer [list $code 32]] {0}]
    set threshold [dict get $thresholds $code 0]
    set mid [dict get $thresholds 32 0]
    lassign [dcthresh::calibrate] dc_code reference
} message]} {
    give_up $message
}
puts [format "model: transistor threshold %.1f Ohm, %.1f Ohm at code 32; reference %.1f Ohm, DC code %d" \
    $threshold $mid $reference $dc_code]

# The locked row holds err_pct to a lone maximum, which sign-off refuses to meet by a negative
# figure, so err_pct is the magnitude and the sign is printed beside it.
set error_pct [hfmodel::percent $model_threshold $threshold]
puts [format "err_pct = %.3f" [expr {abs($error_pct)}]]
puts [format "err_signed_pct = %.3f" $error_pct]
puts "code_diff = [expr {$model_code - $code}]"
puts [format "mid_err_pct = %.3f" [hfmodel::percent $model_mid $mid]]
puts "code = $code"
puts "model_code = $model_code"
puts "dc_code = $dc_code"
puts [format "model_threshold_kohm = %.4f" [expr {$model_threshold / 1000.0}]]
puts [format "threshold_kohm = %.4f" [expr {$threshold / 1000.0}]]
puts "model: bench took [expr {[clock seconds] - $started}] s"
