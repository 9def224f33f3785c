# hfmeas cases

source [file join $root tb lib hfmeas.tcl]
set cases [file join $root tests cases]

# Build a sense output that trips at a known bench resistance
proc sense_sweep {trip vdd} {
    set rs {}
    set vs {}
    for {set r 1000} {$r <= 40000} {incr r 100} {
        lappend rs $r
        lappend vs [expr {$vdd / (1.0 + exp(-($r - $trip) / 50.0))}]
    }
    return [list $rs $vs]
}

check threshold_known_resistor {
    lassign [sense_sweep 12345 1.2] rs vs
    near [hfmeas::threshold $rs $vs 0.6] 12345 12
}

check threshold_not_half_or_double {
    lassign [sense_sweep 9000 1.2] rs vs
    set found [hfmeas::threshold $rs $vs 0.6]
    if {$found < 8900 || $found > 9100} {
        error "threshold $found"
    }
}

check threshold_refuses_inverted_comparison {
    lassign [sense_sweep 12345 1.2] rs vs
    set inverted {}
    foreach v $vs {
        lappend inverted [expr {1.2 - $v}]
    }
    refuses {hfmeas::threshold $rs $inverted 0.6}
}

check threshold_refuses_stuck_output {
    refuses {hfmeas::threshold {1000 2000 3000} {0.0 0.0 0.0} 0.6}
}

check threshold_refuses_missing_waveform {
    refuses {hfmeas::threshold {} {} 0.6}
}

check crossing_tells_rise_from_fall {
    set ts {0 1 2 3 4 5}
    set ys {0 1 1 1 0 0}
    near [hfmeas::crossing $ts $ys 0.5 rise] 0.5 1e-9
    near [hfmeas::crossing $ts $ys 0.5 fall] 3.5 1e-9
    refuses {hfmeas::crossing $ts $ys 0.5 sideways}
}

check worst_picks_largest_magnitude_both_orders {
    near [hfmeas::worst {3.0 -7.5 1.0 2.0 0.5 -0.1 6.0 4.0}] 7.5 1e-12
    near [hfmeas::worst {4.0 6.0 -0.1 0.5 2.0 1.0 -7.5 3.0}] 7.5 1e-12
    near [hfmeas::worst {1.0 2.0 3.0 4.0 5.0 6.0 7.0 9.25}] 9.25 1e-12
    near [hfmeas::worst {9.25 7.0 6.0 5.0 4.0 3.0 2.0 1.0}] 9.25 1e-12
}

check worst_refuses_garbled_input {
    refuses {hfmeas::worst {}}
    refuses {hfmeas::worst {1.0 nan? 2.0}}
}

check bits_counts_and_refuses {
    if {[hfmeas::bits_ok {1 0 1 0} {1 0 0 x}] != 2} {
        error "wrong count"
    }
    refuses {hfmeas::bits_ok {1 0 1} {1 0}}
    refuses {hfmeas::bits_ok {1 2} {1 0}}
}

check bit_levels_and_middle {
    if {[hfmeas::bit 1.1 1.2] ne "1" || [hfmeas::bit 0.1 1.2] ne "0" || [hfmeas::bit 0.6 1.2] ne "x"} {
        error "wrong levels"
    }
}

check sample_interpolates {
    near [hfmeas::sample {0 10 20} {0 1 3} 15] 2.0 1e-12
    refuses {hfmeas::sample {0 10 20} {0 1 3} 25}
}

check sample_rounding_at_the_end {
    near [hfmeas::sample {0 1e-6 6.9e-6} {0 1 3} 6.900000000000001e-6] 3.0 1e-12
    refuses {hfmeas::sample {0 1e-6 6.9e-6} {0 1 3} 6.901e-6}
}

check peak_in_window_only {
    set ts {0 1 2 3 4 5 6}
    set ys {0 50e-6 -80e-6 0 0 10e-3 0}
    near [hfmeas::peak $ts $ys 0.5 3.5] 80e-6 1e-12
    near [hfmeas::peak $ts [lreverse $ys] 2.5 5.5] 80e-6 1e-12
    refuses {hfmeas::peak $ts $ys 3 1}
}

check average_from_charge {
    # A 1 mA current gives a running charge of 1 mA times t
    set ts {}
    set qs {}
    for {set i 0} {$i <= 100} {incr i} {
        lappend ts [expr {$i * 1e-9}]
        lappend qs [expr {1e-3 * $i * 1e-9}]
    }
    near [hfmeas::average $ts $qs 10e-9 60e-9] 1e-3 1e-9
    set negative {}
    foreach q $qs {
        lappend negative [expr {-$q}]
    }
    near [hfmeas::average $ts $negative 10e-9 60e-9] -1e-3 1e-9
}

check wrdata_reads_case {
    set data [hfmeas::read_wrdata [file join $cases wrdata_good.txt]]
    near [lindex [dict get $data v(dout)] 2] 1.2 1e-12
    if {[llength [dict get $data time]] != 4} {
        error "wrong row count"
    }
}

check wrdata_refuses_garbled_missing_ragged {
    refuses {hfmeas::read_wrdata [file join $cases wrdata_garbled.txt]}
    refuses {hfmeas::read_wrdata [file join $cases wrdata_ragged.txt]}
    refuses {hfmeas::read_wrdata [file join $cases no_such_file.txt]}
}

check log_file_failure_refuses_missing_and_voided_logs {
    set dir [file join [pwd] build tests log_file]
    file mkdir $dir
    if {[hfmeas::log_file_failure [file join $dir absent.log]] eq ""} {
        error "missing log accepted"
    }
    set path [file join $dir run.log]
    set channel [open $path w]
    puts $channel "Note: No compatibility mode selected!\ntran simulation(s) aborted"
    close $channel
    if {[hfmeas::log_file_failure $path] ne "tran simulation(s) aborted"} {
        error "voided log accepted"
    }
    set channel [open $path w]
    puts $channel "Warning: redefinition of .subckt hf_core, ignored\nTotal iterations = 12"
    close $channel
    if {[hfmeas::log_file_failure $path] ne ""} {
        error "clean log refused"
    }
}

check log_failure_finds_voiding_lines {
    set clean "Warning: redefinition of .subckt sg13g2_buf_1, ignored\nNote: No compatibility mode selected!\nTotal iterations = 5041\n"
    if {[hfmeas::log_failure $clean] ne ""} {
        error "clean log refused"
    }
    foreach line {
        "doAnalyses: TRAN:  Timestep too small; time = 1.66652e-06, timestep = 6.25e-21: cause unrecorded."
        "Instance: a.xctrl.actrl   Message: Warning: mismatched XSPICE/co-simulator input counts: 21/0."
        "\$root/build/rtl/hf_ctrl.vvp: Unable to open input file."
        "tran simulation(s) aborted"
    } {
        if {[hfmeas::log_failure "$clean$line\n"] ne $line} {
            error "missed '$line'"
        }
    }
}

check local_copy_expands_every_level {
    source [file join $root tb lib dcthresh.tcl]
    set saved [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : ""}]
    set folder [file join [pwd] build tests local_copy]
    file delete -force $folder
    set ::env(SIGNOFF_DIR) $folder
    set top [dcthresh::local_line ".include \$ROOT/tests/cases/deck_top.spice"]
    set ::env(SIGNOFF_DIR) $saved
    if {![regexp {^\.include (\S+)$} $top -> copy] || [string first $folder/ $copy] != 0} {
        error "include not redirected: $top"
    }
    set text ""
    foreach level [glob -directory [file join $folder include] *] {
        set channel [open $level r]
        append text [read $channel]
        close $channel
    }
    if {[string first {$ROOT} $text] >= 0 || [string first "sim_args=\[\"./deck_image.vvp\"\]" $text] < 0} {
        error "copies still name the project: $text"
    }
    if {![file exists [file join $folder deck_image.vvp]]} {
        error "image not copied"
    }
}

check local_copy_refuses_missing_include {
    source [file join $root tb lib dcthresh.tcl]
    set saved [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : ""}]
    set ::env(SIGNOFF_DIR) [file join [pwd] build tests local_copy]
    set refused [catch {dcthresh::local_line ".include \$ROOT/tests/cases/no_such_level.spice"}]
    set ::env(SIGNOFF_DIR) $saved
    if {!$refused} {
        error "accepted a missing include"
    }
}

check core_view_tells_extracted_from_schematic {
    set cases [file join $root tests cases]
    if {[hfmeas::core_view [file join $cases core_extracted.spice]] ne "extracted"} {
        error "extracted core not recognised"
    }
    if {[hfmeas::core_view [file join $cases core_schematic.spice]] ne "schematic"} {
        error "schematic core not recognised"
    }
}

check core_view_refuses_two_definitions_and_a_missing_netlist {
    set cases [file join $root tests cases]
    refuses {hfmeas::core_view [file join $cases core_twice.spice]}
    refuses {hfmeas::core_view [file join $cases absent.spice]}
    refuses {hfmeas::core_view [file join $cases deck_leaf.spice]}
}
