#!/usr/bin/env tclsh
# Model testbench

set root [pwd]
source [file join $root tb lib model_trials.tcl]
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
hfmodel::write_table $table_path $table "tb/model/model.tcl from block simulations at corner $corner (make model SAVE_TABLE=1)"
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

# Run the block simulations again at the far end of the operating range, on a copy of the
# header with its temperature and supply changed, in a folder of their own
proc far_table {folder corner} {
    lassign [hfmodel::far_point [dcthresh::setting TEMP] [dcthresh::setting VDD]] temp vdd
    set far_folder [file join $folder far]
    file mkdir $far_folder
    set header [file join $far_folder header.spice]
    set channel [open $header w]
    puts $channel [hfmodel::far_header [hfmeas::read_text [dcthresh::setting HEADER]] $temp $vdd]
    close $channel

    set saved {}
    foreach {name value} [list HEADER $header VDD $vdd DIR $far_folder] {
        lappend saved $name $::env(SIGNOFF_$name)
        set ::env(SIGNOFF_$name) $value
    }
    puts "model: block simulations at $temp C and $vdd V in $far_folder"
    set failed [catch {modelblocks::table} table]
    foreach {name value} $saved {
        set ::env(SIGNOFF_$name) $value
    }
    if {$failed} {
        error $table
    }
    dict set table corner ${corner}_far
    return [list $temp $vdd $table]
}

# Calibrate the model on the corner's table, move it to the far table and recalibrate there
set recal_started [clock seconds]
if {[catch {
    lassign [far_table $folder $corner] far_temp far_vdd far
    set far_path [file join $folder hf_model_${corner}_far.tbl]
    hfmodel::write_table $far_path $far "tb/model/model.tcl from block simulations at corner $corner, $far_temp C and $far_vdd V"
    set run [hfmodel::parse_run [hfmodel::run_image $image [file join $folder icarus recal.log] \
        [list +table=$table_path +far_table=$far_path]]]
    set before_code [lindex [dict get $run codes] 0]
    set after_code [lindex [dict get $run recal_codes] 0]
    if {[llength [dict get $run recal_codes]] != 1} {
        error "the model run reported [llength [dict get $run recal_codes]] recalibrations"
    }
    if {[lindex [dict get $run recal_fails] 0] != 0} {
        error "the model raised cal_fail at code $after_code after recalibrating at the far point"
    }
    set far_reference [dict get $far r_ref]
    set before [hfmodel::column_threshold [dict get $run sweeps "0 $before_code before"] 0]
    set after [hfmodel::column_threshold [dict get $run sweeps "0 $after_code after"] 0]
    set recal_edges [lindex [dict get $run recal_edges] 0]
} message]} {
    give_up $message
}
puts [format "model: at %g C and %g V the reference is %.1f Ohm; code %d gives %.1f Ohm, and the recalibrated code %d gives %.1f Ohm after %d cycles (%d s)" \
    $far_temp $far_vdd $far_reference $before_code $before $after_code $after $recal_edges \
    [expr {[clock seconds] - $recal_started}]]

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
puts [format "recal_before_err_pct = %.3f" [hfmodel::percent $before $far_reference]]
puts [format "recal_after_err_pct = %.3f" [hfmodel::percent $after $far_reference]]
puts "recal_code_before = $before_code"
puts "recal_code_after = $after_code"
puts "model: bench took [expr {[clock seconds] - $started}] s"
