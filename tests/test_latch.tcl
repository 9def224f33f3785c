# Latched threshold search cases

source [file join $root tb latch latch_trials.tcl]
set scratch [file join [pwd] build tests latch]
file mkdir $scratch

# Count the calls of a fake trial
set fake_calls 0

# Read '1' from a known threshold up, as a programmed fuse does
proc fake_step {threshold resistance} {
    incr ::fake_calls
    return [expr {$resistance >= $threshold ? 1 : 0}]
}

# Read '1' below a known threshold, as an inverted comparison does
proc fake_inverted {threshold resistance} {
    incr ::fake_calls
    return [expr {$resistance < $threshold ? 1 : 0}]
}

# Read '1' in a band just under the DC threshold, '0' above it up to a known threshold, '1' above
proc fake_band {dc threshold resistance} {
    incr ::fake_calls
    if {$resistance >= 0.98 * $dc && $resistance < $dc} {
        return 1
    }
    return [expr {$resistance >= $threshold ? 1 : 0}]
}

# Return a fixed answer
proc fake_fixed {answer resistance} {
    incr ::fake_calls
    return $answer
}

# Check a search result against a known threshold and the resolution
proc check_found {result threshold} {
    set found [dict get $result threshold]
    near $found $threshold [expr {$latchtrials::resolution * $threshold}]
    set low [dict get $result low]
    set high [dict get $result high]
    if {$low >= $threshold || $high < $threshold || $high / $low > 1.0 + $latchtrials::resolution} {
        error "bracket $low to $high does not hold $threshold to the resolution"
    }
}

check search_known_threshold {
    set ::fake_calls 0
    set result [latchtrials::search {fake_step 10234.0} 10000.0 0.995 1.04]
    check_found $result 10234.0
    # Expect two ends and four halvings of a 4.5% bracket
    if {$::fake_calls != 6 || [llength [dict get $result trials]] != 6} {
        error "$::fake_calls trials, want 6"
    }
}

check search_known_threshold_not_half_or_double {
    foreach threshold {5600.0 11200.0 21000.0} {
        set result [latchtrials::search [list fake_step $threshold] 11000.0 0.99 1.16]
        set found [dict get $result threshold]
        if {abs($found / $threshold - 1.0) > 0.003} {
            error "found $found for $threshold"
        }
    }
}

check search_widens_above_bracket {
    set ::fake_calls 0
    set result [latchtrials::search {fake_step 13000.0} 10000.0 0.995 1.04]
    check_found $result 13000.0
    foreach edge {9950.0 10400.0} {
        if {abs([dict get $result threshold] - $edge) < 100.0} {
            error "returned the bracket edge $edge"
        }
    }
}

check search_widens_below_bracket {
    set result [latchtrials::search {fake_step 9000.0} 10000.0 0.995 1.04]
    check_found $result 9000.0
}

check search_threshold_on_window_edge {
    set result [latchtrials::search {fake_step 19999.0} 10000.0 0.995 1.04]
    check_found $result 19999.0
}

check search_refuses_bracket_beyond_window {
    refuses {latchtrials::search {fake_step 30000.0} 10000.0 0.995 1.04}
    refuses {latchtrials::search {fake_step 4000.0} 10000.0 0.995 1.04}
    refuses {latchtrials::search {fake_fixed 0} 10000.0 0.995 1.04}
    refuses {latchtrials::search {fake_fixed 1} 10000.0 0.995 1.04}
}

check search_refuses_inverted_decision {
    set ::fake_calls 0
    refuses {latchtrials::search {fake_inverted 10100.0} 10000.0 0.995 1.04}
    if {$::fake_calls != 2} {
        error "ran $::fake_calls trials before refusing, want 2"
    }
    refuses {latchtrials::search {fake_inverted 13000.0} 10000.0 0.995 1.04}
}

check search_refuses_non_monotonic_decision {
    set ::fake_calls 0
    refuses {latchtrials::search {fake_band 10000.0 10600.0} 10000.0 0.99 1.04}
    if {$::fake_calls != 2} {
        error "ran $::fake_calls trials before refusing, want 2"
    }
}

check search_refuses_bad_answer_and_bracket {
    refuses {latchtrials::search {fake_fixed x} 10000.0 0.995 1.04}
    refuses {latchtrials::search {fake_fixed {}} 10000.0 0.995 1.04}
    refuses {latchtrials::search {fake_step 10000.0} 10000.0 1.01 1.04}
    refuses {latchtrials::search {fake_step 10000.0} 10000.0 0.99 0.999}
    refuses {latchtrials::search {fake_step 10000.0} -10000.0 0.99 1.04}
    refuses {latchtrials::search {fake_step 10000.0} nan 0.99 1.04}
    refuses {latchtrials::search {fake_step 10000.0} Inf 0.99 1.04}
}

check record_refuses_decision_falling_with_r {
    set trials [latchtrials::record {} 10000.0 0]
    set trials [latchtrials::record $trials 11000.0 1]
    latchtrials::record $trials 10500.0 0
    refuses {latchtrials::record $trials 11500.0 0}
    refuses {latchtrials::record $trials 9500.0 1}
}

# Write a trial waveform of a read of some cycles that latches a bit at its last edge
# Options move the first or the last edge, hold the latch open, turn the precharge on, or leave
# a vector out.
proc trial_file {folder cycles bit args} {
    set options [dict merge {-first 0.0 -shift 0.0 -open 0 -precharge 0 -drop ""} $args]
    set vdd 1.08
    set edges [latchtrials::edges $cycles]
    lset edges 0 [expr {[lindex $edges 0] + [dict get $options -first]}]
    lset edges end [expr {[lindex $edges end] + [dict get $options -shift]}]
    set last [expr {[lindex $edges end] * 1e-9}]
    set stop [expr {([lindex [latchtrials::edges $cycles] end] + $modeltrials::read_after_ns + $modeltrials::hold_ns) * 1e-9}]
    set names {time v(clk) v(q0) v(s0) v(pre) v(saen_b)}
    set names [lsearch -all -inline -not -exact $names [dict get $options -drop]]
    set lines [list " [join $names]"]
    for {set i 0} {$i * 0.1e-9 <= $stop + 1e-15} {incr i} {
        set t [expr {$i * 0.1e-9}]
        set after [expr {$t >= $last}]
        set clk [expr {$t < $modeltrials::fall_ns * 1e-9 || $after}]
        foreach rise [lrange $edges 0 end-1] {
            if {$t >= $rise * 1e-9 && $t < ($rise + 50.0) * 1e-9} {
                set clk 1
            }
        }
        set row [dict create time $t v(clk) [expr {$clk * $vdd}]]
        dict set row v(q0) [expr {$t >= $last - 20e-9 ? $bit * $vdd : (1 - $bit) * $vdd}]
        dict set row v(s0) [expr {$bit ? 0.5 : 0.3}]
        dict set row v(pre) [expr {$after || [dict get $options -precharge] ? $vdd : 0.0}]
        dict set row v(saen_b) [expr {$after && ![dict get $options -open] ? $vdd : 0.0}]
        set fields {}
        foreach name $names {
            lappend fields [format %.6e [dict get $row $name]]
        }
        lappend lines " [join $fields]"
    }
    file mkdir $folder
    set channel [open [file join $folder trial.txt] w]
    puts $channel [join $lines "\n"]
    close $channel
    return $folder
}

check trial_reads_latched_bit_at_last_edge {
    foreach cycles {1 2} {
        foreach bit {0 1} {
            set folder [trial_file [file join $scratch good_${cycles}_$bit] $cycles $bit]
            if {[latchtrials::read_trial $folder $cycles 1.08] ne $bit} {
                error "read the wrong bit for $bit over $cycles cycles"
            }
        }
    }
}

check trial_refuses_wrong_schedule {
    set folder [trial_file [file join $scratch one_cycle] 1 1]
    refuses {latchtrials::read_trial $folder 2 1.08}
    set folder [trial_file [file join $scratch late_edge] 1 1 -shift 5.0]
    refuses {latchtrials::read_trial $folder 1 1.08}
    set folder [trial_file [file join $scratch early_edge] 1 1 -shift -5.0]
    refuses {latchtrials::read_trial $folder 1 1.08}
    set folder [trial_file [file join $scratch late_start] 2 1 -first 5.0]
    refuses {latchtrials::read_trial $folder 2 1.08}
}

check trial_refuses_open_latch_and_precharge {
    set folder [trial_file [file join $scratch open] 1 1 -open 1]
    refuses {latchtrials::read_trial $folder 1 1.08}
    set folder [trial_file [file join $scratch precharge] 1 0 -precharge 1]
    refuses {latchtrials::read_trial $folder 1 1.08}
}

check trial_refuses_missing_vector_and_file {
    foreach name {v(q0) v(clk) v(saen_b) v(pre)} {
        set folder [trial_file [file join $scratch drop] 1 1 -drop $name]
        refuses {latchtrials::read_trial $folder 1 1.08}
    }
    file delete -force [file join $scratch missing]
    file mkdir [file join $scratch missing]
    refuses {latchtrials::read_trial [file join $scratch missing] 1 1.08}
}

check trial_refuses_garbled_file {
    set folder [trial_file [file join $scratch garbled] 1 1]
    set path [file join $folder trial.txt]
    set channel [open $path r]
    set lines [split [read $channel] "\n"]
    close $channel
    set channel [open $path w]
    puts $channel [join [lreplace $lines 700 700 " 7.0e-08 #garbled"] "\n"]
    close $channel
    refuses {latchtrials::read_trial $folder 1 1.08}

    set channel [open $path w]
    puts $channel [join [lreplace $lines 1400 1400 " 1.4e-07 1.08 1.08 0.5 1.08 #garbled"] "\n"]
    close $channel
    refuses {latchtrials::read_trial $folder 1 1.08}

    set channel [open $path w]
    puts $channel " time v(clk) v(q0) v(s0) v(pre) v(saen_b)"
    close $channel
    refuses {latchtrials::read_trial $folder 1 1.08}
}

check trial_refuses_unsettled_output {
    set folder [trial_file [file join $scratch middle] 1 1]
    set path [file join $folder trial.txt]
    set text [hfmeas::read_text $path]
    set lines [split [string trim $text] "\n"]
    set out [list [lindex $lines 0]]
    foreach line [lrange $lines 1 end] {
        set fields [regexp -all -inline {\S+} $line]
        lset fields 2 [format %.6e 0.54]
        lappend out " [join $fields]"
    }
    set channel [open $path w]
    puts $channel [join $out "\n"]
    close $channel
    refuses {latchtrials::read_trial $folder 1 1.08}
}

# Stand in for ngspice: each run takes the next outcome, writes its deck and a waveform if any
set fake_outcomes {}
set fake_decks {}
rename modeltrials::run modeltrials::run_saved
proc modeltrials::run {folder deck} {
    set outcome [lindex $::fake_outcomes 0]
    set ::fake_outcomes [lrange $::fake_outcomes 1 end]
    lappend ::fake_decks $deck
    file delete -force $folder
    file mkdir $folder
    switch -- $outcome {
        zero - one {
            trial_file $folder 1 [expr {$outcome eq "one"}]
        }
        step {
            error "modeltrials: $folder/run.err: doAnalyses: TRAN:  Timestep too small; time = 6.1e-08"
        }
        default {
            error "modeltrials: $folder/run.log: Error: unknown subckt: hf_core"
        }
    }
}

# Run a script with the sign-off settings of a slow trial in the scratch folder
proc with_settings {script} {
    global scratch
    set saved [array get ::env]
    array set ::env [list SIGNOFF_DIR [file join $scratch trials] SIGNOFF_VDD 1.08 SIGNOFF_VPP 2.97 \
        SIGNOFF_HEADER header.spice SIGNOFF_NETLIST cells.spice]
    if {![info exists ::env(PDK_ROOT)]} {
        set ::env(PDK_ROOT) /pdk
    }
    catch {uplevel 1 $script} message options
    array unset ::env
    array set ::env $saved
    return -options $options $message
}

check trial_reads_fake_run {
    with_settings {
        set ::fake_outcomes {one zero}
        set ::fake_decks {}
        if {[latchtrials::trial normal 49 1 200.0 10900.0] != 1 || [latchtrials::trial normal 49 1 200.0 10800.0] != 0} {
            error "trials read the wrong bits"
        }
        if {![regexp {tran 0.1n 142.0n 0 0.25n} [lindex $::fake_decks 0]]} {
            error "the trial deck does not run to 142 ns in steps of 0.25 ns"
        }
        # Expect the bench resistor to make up the rest of the programmed cell
        if {![regexp {\nrbench fb1_0 fn1_0 10700.00\n} [lindex $::fake_decks 0]]} {
            error "the bench resistor is not 10900 Ohm less the fuse's 200 Ohm"
        }
        refuses {latchtrials::trial normal 49 1 200.0 150.0}
    }
}

check trial_runs_again_after_time_step_too_small {
    with_settings {
        set ::fake_outcomes {step one}
        set ::fake_decks {}
        if {[latchtrials::trial margin 32 1 200.0 19000.0] != 1} {
            error "the second run's bit was not read"
        }
        if {[llength $::fake_decks] != 2 || ![regexp {tran 0.1n 142.0n 0 0.1n} [lindex $::fake_decks 1]]} {
            error "no second run with steps of 0.1 ns"
        }
    }
}

check trial_refuses_simulator_errors {
    with_settings {
        set ::fake_decks {}
        set ::fake_outcomes {error one}
        refuses {latchtrials::trial normal 49 1 200.0 10900.0}
        if {[llength $::fake_decks] != 1} {
            error "ran again after an error other than the time step"
        }
        set ::fake_outcomes {step step}
        refuses {latchtrials::trial normal 49 1 200.0 10900.0}
        set ::fake_outcomes {step error}
        refuses {latchtrials::trial normal 49 1 200.0 10900.0}
    }
}

# Fail unless a clock's points rise at 30, 130 and 230 ns, fall between, and step by 0.1 ns near 230 ns
proc clock_holds {points vdd} {
    set corners {}
    foreach {time level} $points {
        lappend corners [string map {n {}} $time] $level
    }
    foreach {t want} [list 5 $vdd 20 0 30.25 [expr {$vdd / 2}] 50 $vdd 100 0 129.9 0 130.6 $vdd \
            180.6 0 229.9 0 230.25 [expr {$vdd / 2}] 230.6 $vdd 240 $vdd] {
        near [latchtrials::level $corners $t] $want 1e-9
    }
    set previous ""
    foreach {time level} $corners {
        if {$previous ne "" && $time <= $previous} {
            error "clock time $time follows $previous"
        }
        if {$time > 229.0 && $time <= 233.0 && $time - $previous > 0.1 + 1e-9} {
            error "clock step from $previous to $time ns near the last edge"
        }
        set previous $time
    }
}

check deck_reads_row_1_through_the_bench_resistor {
    with_settings {
        set deck [latchtrials::deck 12345.00 37 2 [file join $scratch trials deck] 0.25]
        foreach pattern {
            {\nrbench fb1_0 fn1_0 12345.00\n}
            {\nxf1_0 bl0_1 fb1_0 VSS hf_fuse\n}
            {\nxq1_0 fn1_0 WWL1 RWL1 vss1_0 hf_cellfet\n}
            {\nxarr bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7( 0){16} 0 rwl1( 0){14} 0 latch_array\n}
            {\nvrow_c1 row_c1_src 0 1.08\n}
            {\nvcb_c0 cb_c0_src 0 1.08\n}
            {\nvcb_c1 cb_c1_src 0 0\n}
            {\nvcb_c5 cb_c5_src 0 1.08\n}
            {\ntran 0.1n 242.0n 0 0.25n\n}
        } {
            if {![regexp $pattern $deck]} {
                error "the deck lacks $pattern"
            }
        }
        if {[regexp {\nvrow_c0 } $deck] || [regexp -all {\nxf[0-9]+_0 bl0_} $deck] != 16} {
            error "the deck selects another row or lacks a cell of column 0"
        }
        if {![regexp {vclk clk_src 0 pwl\(([^)]*)\)} $deck -> points]} {
            error "the deck has no clock"
        }
        clock_holds $points 1.08
    }
}

check deck_drives_extend_and_ready {
    with_settings {
        set deck [latchtrials::deck 12345.00 37 1 [file join $scratch trials deck] 0.25]
        if {![regexp {\nvready_c ready_c_src 0 1.08\n} $deck] || [regexp {vextend_c} $deck] ||
            ![regexp {\nxphase clk t1 t2 rden_c low low low low ready_c low row_c1 low } $deck]} {
            error "a one-cycle read does not tie extend low and ready high"
        }

        set deck [latchtrials::deck 12345.00 37 2 [file join $scratch trials deck] 0.25]
        if {![regexp {\nvextend_c extend_c_src 0 pwl\(0 0 80.5n 0 81.0n 1.08 180.5n 1.08 181.0n 0\)\n} $deck] ||
            ![regexp {\nxphase clk t1 t2 rden_c low low low extend_c ready_c low row_c1 low } $deck]} {
            error "a two-cycle read does not hold extend from 80.5 to 181 ns"
        }
    }
}

check level_of_known_waveform {
    set corners {0 0 10 1.0 20 1.0 20 0.0 30 0.5}
    foreach {t want} {0 0 5 0.5 10 1.0 15 1.0 25 0.25 40 0.5} {
        near [latchtrials::level $corners $t] $want 1e-12
    }
}

check fuse_figure_read_from_log {
    near [latchtrials::fuse_figure "No. of Data Rows : 1\nlatch_fuse 198.4512\n"] 198.4512 1e-9
    refuses {latchtrials::fuse_figure "latch_fuse -198.4\n"}
    refuses {latchtrials::fuse_figure "latch_fuse 19845.1\n"}
    refuses {latchtrials::fuse_figure "latch_fuse #garbled\n"}
    refuses {latchtrials::fuse_figure "no figure here\n"}
}

rename modeltrials::run ""
rename modeltrials::run_saved modeltrials::run
