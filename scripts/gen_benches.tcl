#!/usr/bin/env tclsh
# Chip and calfail testbench generator

set root [file dirname [file dirname [file normalize [info script]]]]
set period 100
set first_edge 50

# Return the time of rising edge k in ns
proc edge {k} {
    global period first_edge
    return [expr {$first_edge + $k * $period}]
}

# Build a PWL list from a level history {time level ...} with 0.5 ns edges
proc pwl {history high} {
    set points [list 0 [expr {[lindex $history 1] ? $high : 0}]]
    set level [lindex $history 1]
    foreach {time next} [lrange $history 2 end] {
        if {$next == $level} {
            continue
        }
        lappend points "${time}n" [expr {$level ? $high : 0}]
        lappend points "[expr {$time + 0.5}]n" [expr {$next ? $high : 0}]
        set level $next
    }
    if {[llength $points] == 2} {
        lappend points 1n [lindex $points 1]
    }
    return $points
}

# Wrap a long SPICE card
proc card {text} {
    set out {}
    set line {}
    foreach word [regexp -all -inline {\S+} $text] {
        if {[string length $line] + [string length $word] > 86} {
            lappend out $line
            set line "+ $word"
        } elseif {$line eq ""} {
            set line $word
        } else {
            append line " $word"
        }
    }
    lappend out $line
    return [join $out "\n"]
}

# Write a bench input through its source impedance
proc bench_input {name history} {
    set pwl [pwl $history "{vdd}"]
    return "[card "v$name ${name}_src 0 pwl([join $pwl])"]\nr$name ${name}_src $name 1k\nc$name $name 0 5f"
}

# Merge per-time settings into a level history
proc history {start changes} {
    set result [list 0 $start]
    foreach {time level} [lsort -stride 2 -integer -index 0 $changes] {
        lappend result $time $level
    }
    return $result
}

# Read schedule of one run: requests {edge addr margin}
proc request_histories {requests} {
    global period first_edge
    set rd {}
    set margin {}
    for {set bit 0} {$bit < 4} {incr bit} {
        set addr($bit) {}
    }
    foreach request $requests {
        lassign $request k row high
        set start [expr {[edge $k] - $period / 2}]
        set stop [expr {$start + $period}]
        lappend rd $start 1 $stop 0
        lappend margin $start $high $stop 0
        for {set bit 0} {$bit < 4} {incr bit} {
            lappend addr($bit) $start [expr {($row >> $bit) & 1}] $stop 0
        }
    }
    return [list $rd $margin [array get addr]]
}

# Collapse back-to-back pulses into one level history
proc merge {changes} {
    set level [dict create]
    foreach {time value} $changes {
        if {[dict exists $level $time] && $value == 0} {
            continue
        }
        dict set level $time $value
    }
    set out {}
    foreach time [lsort -integer [dict keys $level]] {
        lappend out $time [dict get $level $time]
    }
    return [history 0 $out]
}

# Levels of the whole circuit, with the array variant of each bench
# hf_core comes from the netlist that runs the bench (the extracted core in sign-off)
set levels {spice/hf_top.spice spice/hf_phase.spice spice/hf_rowdrv.spice spice/hf_colio.spice}
set bench_levels [concat $levels tb/lib/hf_array_bench.spice tb/lib/hf_benchfuse.spice tb/lib/hf_ctrl_cosim.spice]
set calibration_levels [concat $levels tb/lib/hf_array_cal.spice tb/lib/hf_ctrl_cosim.spice]

# Write the shared part of a chip-level deck
# A final rise, when given, raises the clock once more after the last cycle and holds it high.
proc common_deck {title clock_cycles controls includes {final_rise ""}} {
    global period
    set lines [list $title ""]
    lappend lines "* levels"
    foreach path $includes {
        lappend lines ".include \$ROOT/$path"
    }
    lappend lines ".include sg13g2_stdcell.spice" ""

    lappend lines "* supplies, one 100 ns ramp"
    lappend lines "vvdd vdd_src 0 pwl(0 0 100n {vdd})" "rvdd vdd_src vdd 0.5"
    lappend lines "vvpp vpp_src 0 pwl(0 0 100n {vpp})" "rvpp vpp_src vpp 0.5" ""

    lappend lines "* clock, stopped for standby"
    set points {0 0}
    for {set k 0} {$k < $clock_cycles} {incr k} {
        set rise [edge $k]
        lappend points "${rise}n" 0 "[expr {$rise + 0.5}]n" "{vdd}"
        lappend points "[expr {$rise + $period / 2}]n" "{vdd}" "[expr {$rise + $period / 2 + 0.5}]n" 0
    }
    if {$final_rise ne ""} {
        lappend points "${final_rise}n" 0 "[expr {$final_rise + 0.5}]n" "{vdd}"
    }
    lappend lines [card "vclk clk_src 0 pwl([join $points])"] "rclk clk_src clk 100" "cclk clk 0 5f" ""

    lappend lines "* controller in d_cosim"
    set ports {clk rst_n rd addr0 addr1 addr2 addr3 margin pgm pcol0 pcol1 pcol2 recal}
    for {set c 0} {$c < 8} {incr c} { lappend ports q$c }
    lappend ports q_rep
    for {set c 0} {$c < 8} {incr c} { lappend ports dout$c }
    lappend ports ready cal_fail busy
    for {set k 0} {$k < 6} {incr k} { lappend ports code$k }
    for {set r 0} {$r < 16} {incr r} { lappend ports row$r }
    lappend ports rep rden wwl pre_off extend
    for {set c 0} {$c < 8} {incr c} { lappend ports psel$c }
    for {set k 0} {$k < 6} {incr k} { lappend ports cb$k }
    lappend lines [card "xctrl [join $ports] hf_ctrl_cosim"] ""

    lappend lines "* the IP"
    set ports {vdd vpp 0 clk rden rep wwl pre_off extend ready}
    for {set r 0} {$r < 16} {incr r} { lappend ports row$r }
    for {set c 0} {$c < 8} {incr c} { lappend ports psel$c }
    for {set k 0} {$k < 6} {incr k} { lappend ports cb$k }
    for {set c 0} {$c < 8} {incr c} { lappend ports q$c }
    lappend ports q_rep
    lappend lines [card "xtop [join $ports] hf_top"] ""

    lappend lines "* bench inputs"
    foreach {name history} $controls {
        lappend lines [bench_input $name $history]
    }
    lappend lines ""
    return $lines
}

# Write the saves and the control block that reduce the run
proc control_block {stop prefix vectors} {
    set ammeters {}
    for {set r 0} {$r < 16} {incr r} {
        for {set c 0} {$c < 8} {incr c} {
            lappend ammeters "@b.xtop.xarr.xf${r}_${c}.bprog\[i\]"
        }
    }
    set thin_nodes {xtop.s_rep xtop.s0}
    for {set c 1} {$c < 8} {incr c} {
        lappend thin_nodes "xtop.xcol$c.s"
    }
    set saved [concat $ammeters v(vdd) i(vvdd) i(vvpp)]
    foreach node $thin_nodes {
        lappend saved "v($node)"
    }
    foreach vector $vectors {
        if {[string match v(*) $vector] && $vector ni $saved} {
            lappend saved $vector
        }
    }
    set lines [list "* save only what the figures use, to keep the run small" [card ".save [join $saved]"] ""]

    lappend lines ".control" "set num_threads=1"
    lappend lines "* restore the usual time-step tolerance, which d_cosim would cut to 1, and keep every step"
    lappend lines "* at 0.1 ns or less, so that no step spans a latch or a level shifter flipping"
    lappend lines "set xtrtol=7" "tran 1n ${stop}n 0 0.1n" ""

    lappend lines "* largest fuse current and thin-oxide voltage, point by point"
    set first 1
    foreach name $ammeters {
        if {$first} {
            lappend lines "let ifmax = abs($name)"
            set first 0
        } else {
            lappend lines "let ifmax = ifmax + (abs($name) - ifmax) * (abs($name) gt ifmax)"
        }
    }
    lappend lines "let thin = v(vdd)"
    foreach node $thin_nodes {
        lappend lines "let thin = thin + (abs(v($node)) - thin) * (abs(v($node)) gt thin)"
    }
    lappend lines "let qdd = integ(-i(vvdd))" "let qpp = integ(-i(vvpp))"
    lappend lines "set wr_singlescale" "set wr_vecnames" "wrdata ${prefix}_raw.dat ifmax thin" ""

    lappend lines "* logic levels and charges on a 1 ns grid"
    lappend lines "linearize [join $vectors]"
    lappend lines "wrdata ${prefix}_logic.dat [join $vectors]"
    lappend lines ".endc" "" ".end"
    return $lines
}

# Expected byte of a checkerboard row (odd cells programmed, or the inverse)
proc pattern_byte {row inverse} {
    set byte 0
    for {set c 0} {$c < 8} {incr c} {
        if {(($row + $c) % 2 == 1) != $inverse} {
            set byte [expr {$byte | (1 << $c)}]
        }
    }
    return $byte
}

# Chip bench schedule
# Ready rises at edge 11, nine edges after the reset release, and the pattern starts at the next edge.
set reset_release 300
set pattern_start 12
set pattern_edges {}
for {set row 0} {$row < 16} {incr row} {
    lappend pattern_edges [list [expr {$pattern_start + $row}] $row 0]
}
set program_start [expr {$pattern_start + 16}]
set program_stop [expr {$program_start + 4}]
# The first read after the program is taken five edges after pgm falls, and the margin read
# after it takes two cycles.
set margin_high_edge [expr {$program_stop + 6}]
set inverse_start [expr {$margin_high_edge + 3}]
set inverse_edges {}
for {set row 0} {$row < 16} {incr row} {
    lappend inverse_edges [list [expr {$inverse_start + $row}] $row 0]
}

# Hold rd from the end of the pulse, so the read is served at the first permitted edge
set margin_low_edges {}
for {set k $program_stop} {$k < $margin_high_edge} {incr k} {
    lappend margin_low_edges [list $k 15 0]
}
# Switch the bench fuses once the margin-high read has latched and its word line has fallen,
# and stop the clock after the last read. At slow the word line is off and the bitline
# discharged about 15 ns after the edge that ends the read, and a fuse switched at 10 ns
# put 85 uA through the weak cell of row 15. Standby is taken with the clock stopped low,
# then once more after one last rise with it stopped high.
set switch_time [expr {[edge [expr {$margin_high_edge + 2}]] + 25}]
set clock_cycles [expr {$inverse_start + 17}]
set standby_low [list [expr {[edge $clock_cycles] + 50}] [expr {[edge $clock_cycles] + 250}]]
set final_rise [lindex $standby_low 1]
set standby_high [list [expr {$final_rise + 50}] [expr {$final_rise + 250}]]
set stop [lindex $standby_high 1]

lassign [request_histories [concat $pattern_edges $margin_low_edges [list [list $margin_high_edge 15 1]] $inverse_edges]] rd margin addr_changes
array set addr $addr_changes
set pgm_start [expr {[edge $program_start] - $period / 2}]
set pgm_stop [expr {[edge $program_stop] - $period / 2}]
set controls [list rst_n [history 0 [list $reset_release 1]] rd [merge $rd] margin [merge $margin]]
for {set bit 0} {$bit < 4} {incr bit} {
    # Hold the program address (row 15) through the pulse
    lappend controls addr$bit [merge [concat $addr($bit) $pgm_start 1 $pgm_stop 0]]
}
lappend controls pgm [history 0 [list $pgm_start 1 $pgm_stop 0]]
foreach name {pcol0 pcol1 pcol2} {
    lappend controls $name [history 1 {}]
}
lappend controls recal [history 0 {}]

set lines [common_deck "hayfuse chip testbench" $clock_cycles $controls $bench_levels $final_rise]
lappend lines "* bench fuses: odd cells programmed, then the inverse; cell (15, 7) blows after its pulse"
lappend lines "vfuse_pa fuse_pa 0 pwl(0 0 ${switch_time}n 0 [expr {$switch_time + 20}]n 1)"
lappend lines "vfuse_pb fuse_pb 0 pwl(0 1 ${switch_time}n 1 [expr {$switch_time + 20}]n 0)"
lappend lines "vfuse_px fuse_px 0 pwl(0 0 ${pgm_stop}n 0 [expr {$pgm_stop + 10}]n 1)"
lappend lines "vref_short ref_short 0 0" "vref_open ref_open 0 0" ""
set vectors {v(clk) v(rst_n) v(rd) v(ready) v(cal_fail) v(busy) v(q_rep) qdd qpp}
for {set c 0} {$c < 8} {incr c} { lappend vectors v(dout$c) }
for {set k 0} {$k < 6} {incr k} { lappend vectors v(code$k) }
for {set k 0} {$k < 6} {incr k} { lappend vectors v(cb$k) }
set lines [concat $lines [control_block $stop chip $vectors]]

set channel [open [file join $root tb chip chip.sp] w]
puts $channel [lindex $lines 0]
puts $channel "* Generated by scripts/gen_benches.tcl; edit the generator, not this file."
puts $channel [join [lrange $lines 1 end] "\n"]
close $channel
puts "wrote tb/chip/chip.sp"

# Chip schedule for the post-processing
set channel [open [file join $root tb chip chip_schedule.txt] w]
puts $channel "# Generated by scripts/gen_benches.tcl: times in ns, edges by index"
puts $channel "period $period"
puts $channel "first_edge $first_edge"
puts $channel "reset_release $reset_release"
foreach request $pattern_edges {
    lassign $request k row
    puts $channel "read [expr {$k + 2}] [pattern_byte $row 0] pattern"
}
foreach request $inverse_edges {
    lassign $request k row
    puts $channel "read [expr {$k + 2}] [pattern_byte $row 1] pattern"
}
set programmed [expr {[pattern_byte 15 0] | 0x80}]
puts $channel "first_permitted $program_stop [expr {$margin_high_edge - 1}] $programmed margin"
# The weak fuse (15, 0) reads '0' with margin high
puts $channel "read [expr {$margin_high_edge + 3}] [expr {$programmed & 0xfe}] margin"
puts $channel "read_window [edge 3] [edge $program_start]"
puts $channel "read_window_after_busy [edge $program_stop] $stop"
puts $channel "supply_window [edge $pattern_start] [edge [expr {$pattern_start + 16}]]"
puts $channel "standby_window [join $standby_low]"
puts $channel "standby_high_window [join $standby_high]"
close $channel
puts "wrote tb/chip/chip_schedule.txt"

# Calibration run of the thresh bench: reset, calibration, one normal and one margin read
# Only the replica and column 0 carry their 16 cells, and the reads start at the first edge after ready.
set cal_normal_edge $pattern_start
set cal_requests [list [list $cal_normal_edge 0 0] [list [expr {$cal_normal_edge + 1}] 0 1]]
lassign [request_histories $cal_requests] rd margin addr_changes
array set addr $addr_changes
set controls [list rst_n [history 0 [list $reset_release 1]] rd [merge $rd] margin [merge $margin]]
for {set bit 0} {$bit < 4} {incr bit} {
    lappend controls addr$bit [merge $addr($bit)]
}
foreach name {pgm pcol0 pcol1 pcol2 recal} {
    lappend controls $name [history 0 {}]
}
set cal_cycles [expr {$cal_normal_edge + 3}]
set lines [common_deck "hayfuse calibration run for the threshold testbench" $cal_cycles $controls $calibration_levels]
set vectors {v(clk) v(rden) v(rep) v(ready) v(cal_fail)}
for {set k 0} {$k < 6} {incr k} { lappend vectors v(cb$k) v(code$k) }
lappend lines ".save [join $vectors]"
lappend lines "* The replica's last trial latches within a few mV of its trip, so run this short deck at the"
lappend lines "* tighter tolerance. At 1e-3 it also stalled at typ on the edge that ends calibration."
lappend lines ".option reltol=1e-4" ""
lappend lines ".control" "set num_threads=1" "set xtrtol=7"
lappend lines "* keep every step at 0.1 ns or less, so that no step spans a latch or a level shifter flipping"
lappend lines "tran 1n [edge [expr {$cal_normal_edge + 2}]]n 0 0.1n" "linearize [join $vectors]"
lappend lines "set wr_singlescale" "set wr_vecnames" "wrdata thresh_cal.dat [join $vectors]"
lappend lines ".endc" "" ".end"

set channel [open [file join $root tb thresh thresh_cal.sp] w]
puts $channel [lindex $lines 0]
puts $channel "* Generated by scripts/gen_benches.tcl; edit the generator, not this file."
puts $channel [join [lrange $lines 1 end] "\n"]
close $channel
puts "wrote tb/thresh/thresh_cal.sp"

set channel [open [file join $root tb thresh thresh_schedule.txt] w]
puts $channel "# Generated by scripts/gen_benches.tcl: read edges of the calibration run"
puts $channel "period $period"
puts $channel "first_edge $first_edge"
puts $channel "normal_read $cal_normal_edge"
puts $channel "margin_read [expr {$cal_normal_edge + 1}]"
close $channel
puts "wrote tb/thresh/thresh_schedule.txt"

# Calfail bench: reference shorted, then open, with a read requested after each calibration
# Each calibration raises ready eight edges after the first edge that follows its release.
# The read comes at the next edge, and the flags are checked just before it. Rows 0 and 15
# drive every address bit both ways.
set calfail_rows {0 15}
set first_request $pattern_start

# Reset for one cycle between falling clock edges, and switch the reference halfway
set reset_again [expr {[edge [expr {$first_request + 1}]] + 50}]
set reference_switch [expr {$reset_again + 50}]
set second_release [expr {$reset_again + 100}]
set second_request [expr {($second_release - $first_edge) / $period + 1 + 9}]

set calfail_checks [list shorted $first_request open $second_request]
set calfail_windows [list $first_request [expr {$first_request + 1}] $second_request [expr {$second_request + 1}]]
set calfail_requests [list [list $first_request [lindex $calfail_rows 0] 0] [list $second_request [lindex $calfail_rows 1] 0]]
lassign [request_histories $calfail_requests] rd margin addr_changes
array set addr $addr_changes
set controls [list rst_n [history 0 [list $reset_release 1 $reset_again 0 $second_release 1]] rd [merge $rd] margin [merge $margin]]
for {set bit 0} {$bit < 4} {incr bit} {
    lappend controls addr$bit [merge $addr($bit)]
}
foreach name {pgm pcol0 pcol1 pcol2 recal} {
    lappend controls $name [history 0 {}]
}

# Run the clock to the end of the last read window and stop there
set calfail_cycles [lindex $calfail_windows end]
set calfail_stop [edge $calfail_cycles]
set lines [common_deck "hayfuse calibration failure testbench" $calfail_cycles $controls $bench_levels]
lappend lines "* bench fuses all intact; the reference shorted, then open"
lappend lines "vfuse_pa fuse_pa 0 0" "vfuse_pb fuse_pb 0 0" "vfuse_px fuse_px 0 0"
lappend lines "vref_short ref_short 0 pwl(0 1 ${reference_switch}n 1 [expr {$reference_switch + 10}]n 0)"
lappend lines "vref_open ref_open 0 pwl(0 0 ${reference_switch}n 0 [expr {$reference_switch + 10}]n 1)" ""
set lines [concat $lines [control_block $calfail_stop calfail {v(clk) v(rst_n) v(rd) v(ready) v(cal_fail) qdd qpp}]]

set channel [open [file join $root tb calfail calfail.sp] w]
puts $channel [lindex $lines 0]
puts $channel "* Generated by scripts/gen_benches.tcl; edit the generator, not this file."
puts $channel [join [lrange $lines 1 end] "\n"]
close $channel
puts "wrote tb/calfail/calfail.sp"

set channel [open [file join $root tb calfail calfail_schedule.txt] w]
puts $channel "# Generated by scripts/gen_benches.tcl: flag checks and read windows by edge"
puts $channel "period $period"
puts $channel "first_edge $first_edge"
foreach {name k} $calfail_checks {
    puts $channel "check $name $k"
}
foreach {first last} $calfail_windows {
    puts $channel "window $first $last"
}
puts $channel "stop $calfail_stop"
close $channel
puts "wrote tb/calfail/calfail_schedule.txt"
