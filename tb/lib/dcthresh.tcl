# DC read-threshold decks

source [file join [file dirname [info script]] hfmeas.tcl]

namespace eval dcthresh {
    variable root [pwd]

    # Bench fuse sweep, natural log of R_b in Ohm (2 kOhm to 40 kOhm in 0.05% steps)
    variable sweep_start 7.6009
    variable sweep_stop 10.5966
    variable sweep_step 0.0005

    # Narrower sweep for calibrated columns, 5 kOhm to 20 kOhm
    variable near_start 8.5172
    variable near_stop 9.9035

    variable rows 16
}

# Read one sign-off setting from the environment
proc dcthresh::setting {name} {
    set key SIGNOFF_$name
    if {![info exists ::env($key)] || $::env($key) eq ""} {
        error "dcthresh: $key is not set"
    }
    return $::env($key)
}

# Write the deck head: models, leaf cells, levels, supplies and read-mode controls
proc dcthresh::head {title} {
    variable root
    set vdd [setting VDD]
    set vpp [setting VPP]
    set text "* $title\n"
    append text ".include [setting HEADER]\n"
    append text ".include [setting NETLIST]\n"
    append text ".include [local_copy [file join $root spice hf_colio.spice]]\n\n"

    append text "* supplies\n"
    append text "vdd vdd 0 $vdd\n"
    append text "vpp vpp 0 $vpp\n\n"

    append text "* read mode held static: precharge off, S released, latch open\n"
    append text "vpre pre 0 0\n"
    append text "vsrst srst 0 0\n"
    append text "vsaen saen_b 0 0\n"
    append text "vrden rden 0 $vpp\n"
    append text "vrwl rwl 0 $vpp\n"
    append text "vsweep ctl 0 $dcthresh::sweep_start\n\n"

    append text "* pull-up code, every bit off until the control block sets it\n"
    for {set bit 0} {$bit < 6} {incr bit} {
        append text "vpu$bit pu_b$bit 0 $vdd\n"
    }
    return $text
}

# Write the replica and column 0 periphery: one hf_core, which the run's netlist holds as
# the drawn core's extraction where the bench lists its layout, with each column's
# precharge and program switch around it (program switches held off)
proc dcthresh::core {} {
    set text "\n* replica and column 0 periphery\n"
    append text "xcore bl_rep bl0 s_rep s0 rden srst saen_b pu_b0 pu_b1 pu_b2 pu_b3 pu_b4 pu_b5 q_rep dout0 vdd 0 hf_core\n"
    append text "xpre_rep bl_rep pre 0 hf_pre\n"
    append text "xpsw_rep vpp vpp bl_rep hf_psw\n"
    append text "xpre0 bl0 pre 0 hf_pre\n"
    append text "xpsw0 vpp vpp bl0 hf_psw\n"
    return $text
}

# Write the replica column's cells: hf_ref in row 0 behind an ammeter, 15 intact dummies
proc dcthresh::replica {} {
    variable rows
    set text "\n* replica column\n"
    append text "vam_rep bl_rep blr_rep 0\n"
    append text "xfr0 blr_rep fnr0 0 hf_ref\n"
    append text "xqr0 fnr0 0 rwl 0 hf_cellfet\n"
    for {set row 1} {$row < $rows} {incr row} {
        append text "xfr$row bl_rep fnr$row 0 hf_fuse\n"
        append text "xqr$row fnr$row 0 0 0 hf_cellfet\n"
    }
    return $text
}

# Write one data column's cells, and its periphery unless it is column 0: row 0 selected,
# its fuse a swept bench resistor in series with hf_fuse
proc dcthresh::column {index} {
    variable rows
    set c $index
    set text "\n* data column $c\n"
    # column 0's periphery is in hf_core
    if {$c != 0} {
        append text "xcol$c bl$c pre srst saen_b rden vpp pu_b0 pu_b1 pu_b2 pu_b3 pu_b4 pu_b5 dout$c vdd vpp 0 hf_colio\n"
    }
    append text "vam$c bl$c blb$c 0\n"
    append text "rb$c blb$c mid$c r={exp(v(ctl))}\n"
    append text "xf0_$c mid$c fn0_$c 0 hf_fuse\n"
    append text "xq0_$c fn0_$c 0 rwl 0 hf_cellfet\n"
    for {set row 1} {$row < $rows} {incr row} {
        append text "xf${row}_$c bl$c fn${row}_$c 0 hf_fuse\n"
        append text "xq${row}_$c fn${row}_$c 0 0 0 hf_cellfet\n"
    }
    return $text
}

# Write the core with the replica and column 0, then the other listed columns
proc dcthresh::columns {columns} {
    set text [core]
    append text [replica]
    foreach c [lsort -unique -integer [concat 0 $columns]] {
        append text [column $c]
    }
    return $text
}

# Write control lines that apply the code held in vector t to the pull-up sources
proc dcthresh::apply_code {} {
    set vdd [setting VDD]
    set text ""
    for {set bit 0} {$bit < 6} {incr bit} {
        set weight [expr {1 << $bit}]
        append text "let b$bit = floor(t / $weight) - 2 * floor(t / [expr {2 * $weight}])\n"
        append text "alter vpu$bit dc = $vdd * (1 - b$bit)\n"
    }
    return $text
}

# Write the successive approximation for the lowest code that reads '1'
proc dcthresh::search_control {} {
    set half [expr {[setting VDD] / 2.0}]
    set text "* search for the lowest code at which the replica reads 1\n"
    append text "set low = 0\n"
    append text "foreach step 32 16 8 4 2 1\n"
    append text "let t = \$low + \$step\n"
    append text "set trial = \"\$&t\"\n"
    append text [apply_code]
    append text "op\n"
    append text "if v(q_rep) < $half\n"
    append text "set low = \$trial\n"
    append text "end\n"
    append text "end\n"
    append text "let code = \$low + 1\n"
    append text "set code = \"\$&code\"\n"
    append text "echo \"dcthresh_code \$code\"\n\n"

    # The reference is read at the found code, or at 63 when none reads '1'
    append text "* measure the replica's own reference at that code\n"
    append text "let t = \$code\n"
    append text "if \$code > 63\n"
    append text "let t = 63\n"
    append text "end\n"
    append text [apply_code]
    append text "op\n"
    append text "let rref = (v(blr_rep) - v(fnr0)) / i(vam_rep)\n"
    append text "echo \"dcthresh_rref \$&rref\"\n"
    return $text
}

# Write one sweep of every listed column at the code in vector t
proc dcthresh::sweep_control {columns file {start ""} {stop ""}} {
    variable sweep_start
    variable sweep_stop
    variable sweep_step
    if {$start eq ""} {
        set start $sweep_start
        set stop $sweep_stop
    }
    set text [apply_code]
    append text "dc vsweep $start $stop $sweep_step\n"
    set names {}
    foreach c $columns {
        append text "let rtot$c = (v(blb$c) - v(fn0_$c)) / i(vam$c)\n"
        append text "let out$c = v(dout$c)\n"
        lappend names rtot$c out$c
    }
    append text "wrdata $file [join $names]\n"
    return $text
}

# Run a deck in its own folder and fail on any simulator error
proc dcthresh::run {name deck} {
    set folder [file join [setting DIR] $name]
    file mkdir $folder
    set path [file join $folder deck.sp]
    set channel [open $path w]
    puts $channel $deck
    close $channel
    return [run_in $folder deck.sp run.log]
}

# Run ngspice on a deck in a folder, return its log, and fail on any simulator error
proc dcthresh::run_in {folder deck log} {
    set here [pwd]
    cd $folder
    set failed [catch {exec ngspice -b $deck >& $log} message]
    cd $here

    set path [file join $folder $log]
    set line [hfmeas::log_file_failure $path]
    if {$line ne ""} {
        error "dcthresh: $path: $line"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {$failed} {
        error "dcthresh: ngspice failed in $folder: $message"
    }
    return $text
}

# Copy a project file into the run folder with $ROOT expanded, and return the copy's path
proc dcthresh::local_copy {path} {
    variable root
    variable copies
    set path [file normalize $path]
    if {[info exists copies($path)]} {
        return $copies($path)
    }
    set relative [string trimleft [string range $path [string length $root] end] /]
    if {[string first $root/ $path] != 0} {
        set relative [file tail $path]
    }
    set copy [file join [setting DIR] include [string map {/ _} $relative]]
    set copies($path) $copy

    set channel [open $path r]
    set lines [split [read $channel] "\n"]
    close $channel
    set out {}
    foreach line $lines {
        lappend out [local_line $line]
    }
    file mkdir [file dirname $copy]
    set channel [open $copy w]
    puts -nonewline $channel [join $out "\n"]
    close $channel
    return $copy
}

# Expand $ROOT in one deck line and point its includes and co-simulator images at local copies
proc dcthresh::local_line {line} {
    variable root
    set line [string map [list {$ROOT} $root] $line]
    if {[regexp -nocase {^\s*\.inc(lude)?\s+"?([^"\s]+)"?\s*$} $line -> _ path]} {
        if {[file pathtype $path] eq "absolute" && [string first $root/ $path] == 0} {
            return ".include [local_copy $path]"
        }
        return $line
    }

    # ngspice lowercases the deck, quoted paths included, so an image is run from the run folder by a bare name.
    if {[regexp {sim_args=\["([^"]+)"\]} $line -> image]} {
        set name [string tolower [file tail $image]]
        file mkdir [setting DIR]
        file copy -force $image [file join [setting DIR] $name]
        set line [string map [list $image ./$name] $line]
    }
    return $line
}

# Pick a figure echoed by the control block out of a log
proc dcthresh::figure {log name} {
    if {![regexp -line "^$name (\\S+)\\s*\$" $log -> value] || ![string is double -strict $value]} {
        error "dcthresh: the log holds no $name"
    }
    return $value
}

# Find every column's threshold in one sweep file
proc dcthresh::read_thresholds {file columns} {
    set data [hfmeas::read_wrdata $file]
    set level [expr {[setting VDD] / 2.0}]
    set result [dict create]
    foreach c $columns {
        if {![dict exists $data rtot$c] || ![dict exists $data out$c]} {
            error "dcthresh: $file has no sweep of column $c"
        }
        dict set result $c [hfmeas::threshold [dict get $data rtot$c] [dict get $data out$c] $level]
    }
    return $result
}

# Calibrate the replica alone, returning the code (64 for none) and R_ref
proc dcthresh::calibrate {} {
    set deck [head "replica calibration"]
    append deck [columns {}]
    append deck "\n.control\nset num_threads=1\n"
    append deck [search_control]
    append deck ".endc\n.end\n"

    set log [run calibrate $deck]
    set code [expr {int([figure $log dcthresh_code])}]
    set rref [figure $log dcthresh_rref]
    return [list $code $rref]
}

# Sweep the listed data columns at each listed code, returning code -> column -> R_th
proc dcthresh::thresholds {codes columns} {
    foreach code $codes {
        if {![string is integer -strict $code] || $code < 1 || $code > 63} {
            error "dcthresh: code '$code' lies outside 1 to 63"
        }
    }
    set folder [file join [setting DIR] thresholds]
    set deck [head "column thresholds"]
    append deck [columns $columns]
    append deck "\n.control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
    foreach code $codes {
        append deck "\n* sweep at code $code\n"
        append deck "let t = $code\n"
        append deck [sweep_control $columns [file join $folder sweep_$code.txt]]
    }
    append deck ".endc\n.end\n"

    run thresholds $deck
    set result [dict create]
    foreach code $codes {
        dict set result $code [read_thresholds [file join $folder sweep_$code.txt] $columns]
    }
    return $result
}

# Calibrate the replica and sweep the columns at its code in one run (one mismatch sample)
proc dcthresh::calibrated_thresholds {columns} {
    set folder [file join [setting DIR] calibrated]
    set deck [head "calibration and column thresholds"]
    append deck [columns $columns]
    append deck "\n.control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
    append deck [search_control]
    append deck "\n* sweep every column at the found code\n"
    append deck "let t = \$code\n"
    append deck "if \$code > 63\n"
    append deck "let t = 63\n"
    append deck "end\n"
    append deck [sweep_control $columns [file join $folder sweep.txt] $dcthresh::near_start $dcthresh::near_stop]
    append deck ".endc\n.end\n"

    set log [run calibrated $deck]
    set code [expr {int([figure $log dcthresh_code])}]
    set rref [figure $log dcthresh_rref]
    if {$code > 63} {
        error "dcthresh: the replica reads 0 at every code"
    }
    return [list $code $rref [read_thresholds [file join $folder sweep.txt] $columns]]
}
