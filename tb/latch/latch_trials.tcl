# Latched read trials of column 0

source [file join [file dirname [info script]] .. lib model_trials.tcl]

namespace eval latchtrials {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]

    # Bisection ends when the bracket is this narrow, as a fraction of R
    variable resolution 0.003

    # Widening never takes R further than this factor from the DC threshold
    variable window 2.0

    # Row of column 0 that holds the bench resistor
    variable row 1

    # Largest time step of a trial, and of its second run after ngspice stops on a time step too small
    variable step_ns 0.25
    variable fine_step_ns 0.1

    # Window around the edge that ends the read, before and after it, with steps of at most fine_step_ns
    variable fine_window_ns {1.0 3.0}

    variable count 0
}

# Return the column-0 lines of the product array, its rails and the bench row's rail
proc latchtrials::array_lines {} {
    variable root
    variable row
    set path [file join $root spice hf_array.spice]
    set lines [split [hfmeas::read_text $path] "\n"]
    set column {}
    set rails {}
    set cells 0
    foreach line $lines {
        if {[regexp {^(rb0|cb0)_[0-9]+\s} $line]} {
            lappend column $line
        } elseif {[regexp {^x(f|q)[0-9]+_0\s} $line]} {
            lappend column $line
            incr cells
        } elseif {[regexp {^rv([0-9]+)_([0-9]+)\s} $line -> rail c] && ($c == 0 || $rail == $row)} {
            lappend rails $line
        }
    }
    if {$cells != 32 || [llength $column] != 64 || [llength $rails] != 23} {
        error "latchtrials: $path holds no whole column 0 with its rails"
    }
    return [list $column $rails]
}

# Return the lumped bitline of columns 1 to 7 from the calibration array, as wire and capacitor
proc latchtrials::light_bitline {} {
    variable root
    set path [file join $root tb lib hf_array_cal.spice]
    set text [hfmeas::read_text $path]
    if {![regexp -line {^rb1_0 BL1 bl1_0 (\S+)\s*$} $text -> ohm] ||
        ![regexp -line {^cb1_0 bl1_0 VSS (\S+)\s*$} $text -> farad] ||
        ![string is double -strict $ohm] || ![string is double -strict $farad]} {
        error "latchtrials: $path has no lumped bitline for column 1"
    }
    return [list $ohm $farad]
}

# Write column 0 with R in series with the bench row's fuse, and the bench row's cell on columns 1 to 7
# Columns 1 to 7 keep only their cell of the bench row, so that the word line carries all eight
# gates and each of those columns reads an intact fuse. One capacitor holds the rest of each of
# their bitlines, as in the calibration array.
proc latchtrials::array_subckt {resistance} {
    variable row
    lassign [array_lines] column rails
    lassign [light_bitline] ohm farad

    set fuse "xf${row}_0 bl0_$row fn${row}_0 VSS hf_fuse"
    set index [lsearch -exact $column $fuse]
    if {$index < 0} {
        error "latchtrials: column 0 has no line '$fuse'"
    }
    set bench [list "xf${row}_0 bl0_$row fb${row}_0 VSS hf_fuse" "rbench fb${row}_0 fn${row}_0 $resistance"]
    set column [lreplace $column $index $index {*}$bench]

    set ports [concat [hfdeck::group BL 0 7] [hfdeck::group WWL 0 15] [hfdeck::group RWL 0 15]]
    set text ".subckt latch_array [join $ports] VSS\n"
    append text "* column 0\n[join $column \n]\n"
    for {set c 1} {$c < 8} {incr c} {
        append text "* column $c\n"
        append text "rb${c}_$row BL$c bl${c}_$row $ohm\ncb${c}_$row bl${c}_$row VSS $farad\n"
        append text "xf${row}_$c bl${c}_$row fn${row}_$c VSS hf_fuse\n"
        append text "xq${row}_$c fn${row}_$c WWL$row RWL$row vss${row}_$c hf_cellfet\n"
    }
    append text "* row VSS rails\n[join $rails \n]\n"
    append text "* word-line wire\ncr$row RWL$row VSS 100f\n"
    return "$text.ends latch_array\n"
}

# Return the rising clock edges of a read of some cycles: the edge that starts it, then one a cycle
proc latchtrials::edges {cycles} {
    set edges {}
    for {set k 0} {$k <= $cycles} {incr k} {
        lappend edges [expr {$modeltrials::start_ns + $k * $modeltrials::period_ns}]
    }
    return $edges
}

# Write the clock, high from the start as in the replica trials, then the read's cycles
# The source lists a point every fine step around the edge that ends the read, because each
# point is a breakpoint and so caps the time step there. With 0.25 ns steps through the closing
# of the latch, decisions at fast came out in no order over 0.7% of R around the threshold.
# With this window they rose with R as in a run at 0.1 ns throughout.
proc latchtrials::clock_source {cycles} {
    variable fine_step_ns
    variable fine_window_ns
    set vdd [dcthresh::setting VDD]
    set edge $modeltrials::edge_ns
    set fall $modeltrials::fall_ns
    set corners [list 0 $vdd $fall $vdd [expr {$fall + $edge}] 0]
    set edges [edges $cycles]
    foreach rise $edges {
        lappend corners $rise 0 [expr {$rise + $edge}] $vdd
        if {$rise != [lindex $edges end]} {
            set down [expr {$rise + $modeltrials::period_ns / 2.0}]
            lappend corners $down $vdd [expr {$down + $edge}] 0
        }
    }

    # Add the points of the fine window on the same line
    lassign $fine_window_ns before after
    set last [lindex $edges end]
    set times {}
    foreach {t level} $corners {
        lappend times $t
    }
    set steps [expr {int(round(($before + $after) / $fine_step_ns))}]
    for {set k 0} {$k <= $steps} {incr k} {
        lappend times [expr {round(($last - $before + $k * $fine_step_ns) * 1e4) / 1e4}]
    }
    set points {}
    foreach t [lsort -real -unique $times] {
        lappend points [format %.4fn $t] [format %.6g [level $corners $t]]
    }
    return "vclk clk_src 0 pwl([join $points])\nrclk clk_src clk 100\ncclk clk 0 5f\n"
}

# Return the level of a piecewise-linear waveform, given as time and level pairs, at a time
proc latchtrials::level {corners t} {
    set previous_t ""
    foreach {time value} $corners {
        if {$time >= $t} {
            if {$previous_t eq "" || $time == $previous_t} {
                return $value
            }
            return [expr {$previous_value + ($value - $previous_value) * ($t - $previous_t) / ($time - $previous_t)}]
        }
        set previous_t $time
        set previous_value $value
    }
    return $previous_value
}

# Write extend, raised and dropped at falling clock edges as the controller's flip-flop does
proc latchtrials::extend_source {cycles} {
    set vdd [dcthresh::setting VDD]
    set edge $modeltrials::edge_ns
    set rise [expr {[lindex [edges $cycles] 0] + $modeltrials::period_ns / 2.0 + $edge}]
    set fall [expr {[lindex [edges $cycles] end-1] + $modeltrials::period_ns / 2.0 + $edge}]
    set points [list 0 0 ${rise}n 0 [expr {$rise + $edge}]n $vdd ${fall}n $vdd [expr {$fall + $edge}]n 0]
    return "vextend_c extend_c_src 0 pwl([join $points])\nrextend_c extend_c_src extend_c 1k\ncextend_c extend_c 0 5f\n"
}

# Write the deck of one trial: column 0 read at a code over some cycles with R on the bench row
# The operating point is taken with the clock high, so it is a DC read with the latch open. The
# first rising edge closes the latch and starts the read with its precharge, and S settles from
# a grounded bitline as in every later read. At slow the second of two read cycles brought S to
# within 0.1 mV of a lone read at its edge, so no idle cycle goes before the read.
proc latchtrials::deck {resistance code cycles folder step} {
    set decision [expr {[lindex [edges $cycles] end] + $modeltrials::read_after_ns}]
    set stop [expr {$decision + $modeltrials::hold_ns}]
    set text [circuit "column 0 read trial" $resistance $code $cycles]
    append text "
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* keep every step short, so that no step spans a latch or a level shifter flipping
tran 0.1n ${stop}n 0 ${step}n
linearize v(clk) v(q0) v(s0) v(pre) v(saen_b)
wrdata [file join $folder trial.txt] v(clk) v(q0) v(s0) v(pre) v(saen_b)
.endc
.end
"
    return $text
}

# Write the circuit of a trial with R on the bench row
proc latchtrials::circuit {title resistance code cycles} {
    variable row
    set vdd [dcthresh::setting VDD]
    set text [modelblocks::head "$title, $resistance Ohm on row $row, code $code, $cycles cycles"]
    append text ".include [dcthresh::local_copy [file join $latchtrials::root spice hf_phase.spice]]\n"
    append text [modelblocks::replica_subckt]
    append text [array_subckt $resistance]

    append text "\n* clock\n"
    append text [clock_source $cycles]

    append text "\n* controller outputs of a read of row $row at this code\n"
    append text [modeltrials::static_input rden_c $vdd]
    append text [modeltrials::static_input row_c$row $vdd]
    for {set bit 0} {$bit < 6} {incr bit} {
        append text [modeltrials::static_input cb_c$bit [expr {(($code >> $bit) & 1) ? $vdd : 0}]]
    }
    append text "vlow low 0 0\n"

    # Tie every other controller input low
    set rows [lsearch -all -inline -not -exact [hfdeck::group row_c 0 15] row_c$row]
    set nets [hfdeck::tie [concat {rep_c wwl_c preoff_c} $rows [hfdeck::group psel_c 0 7]] low]

    # Drive ready as after calibration, and extend high from the falling edge of the first
    # cycle to that of the last, so that the read evaluates over all its cycles
    append text [modeltrials::static_input ready_c $vdd]
    if {$cycles > 1} {
        append text [extend_source $cycles]
    } else {
        dict set nets extend_c low
    }
    append text "\n* read phases and delay taps as in hf_top\n"
    append text [hfdeck::phase $nets]

    append text "
* word-line and read-switch drivers
xls$row rwl_in$row rwl_ls$row vdd vpp 0 hf_ls
xslew$row rwl_ls$row rwl$row 0 hf_slew
xlsrep rwlrep_in rwl_lsrep vdd vpp 0 hf_ls
xslewrep rwl_lsrep rwl_rep 0 hf_slew
xlsrden rden_in rden vdd vpp 0 hf_ls

* the drawn core, its precharge and program switches, and the output buffers
xcore bl_rep bl0 s_rep s0 rden srst saen_b pu_b0 pu_b1 pu_b2 pu_b3 pu_b4 pu_b5 drep d0 vdd 0 hf_core
xpre_rep bl_rep pre 0 hf_pre
xpsw_rep vpp vpp bl_rep hf_psw
xpre0 bl0 pre 0 hf_pre
xpsw0 vpp vpp bl0 hf_psw
xbrep q_rep drep vdd 0 sg13g2_buf_1
xbq0 q0 d0 vdd 0 sg13g2_buf_1

* the replica and data columns
xrep bl_rep rwl_rep 0 model_replica
"
    set word_lines {}
    for {set r 0} {$r < 16} {incr r} {
        lappend word_lines [expr {$r == $row ? "rwl$r" : 0}]
    }
    append text "xarr [join [hfdeck::group bl 0 7]] [lrepeat 16 0] [join $word_lines] 0 latch_array\n"
    for {set c 1} {$c < 8} {incr c} {
        append text "xcol$c bl$c pre srst saen_b rden vpp pu_b0 pu_b1 pu_b2 pu_b3 pu_b4 pu_b5 d$c vdd vpp 0 hf_colio\n"
    }
    return $text
}

# Return the bench row's hf_fuse in Ohm at a code, from the operating point of a trial circuit
# A threshold is the programmed cell's whole resistance, bench resistor and hf_fuse, as dcthresh
# takes it. The operating point is a read with the word line on, as at the start of a trial.
proc latchtrials::fuse_resistance {code resistance} {
    variable row
    set deck [circuit "bench row's fuse at the operating point" [format %.2f $resistance] $code 1]
    append deck "
.control
set num_threads=1
op
let fuse = [format %.2f $resistance] * (v(xarr.bl0_$row) - v(xarr.fb${row}_0)) / (v(xarr.fb${row}_0) - v(xarr.fn${row}_0))
echo \"latch_fuse \$&fuse\"
.endc
.end
"
    set folder [file join [dcthresh::setting DIR] latch_fuse_$code]
    modeltrials::run $folder $deck
    return [fuse_figure [hfmeas::read_text [file join $folder run.log]]]
}

# Read the fuse resistance from the log of its operating point
proc latchtrials::fuse_figure {log} {
    set fuse [dcthresh::figure $log latch_fuse]
    if {$fuse < 10.0 || $fuse > 1000.0} {
        error "latchtrials: the bench row's fuse measures $fuse Ohm, outside 10 to 1000 Ohm"
    }
    return $fuse
}

# Read the latched decision of a trial waveform, with the edge and the latch checked against the schedule
proc latchtrials::decision {data cycles vdd} {
    foreach name {time v(clk) v(q0) v(pre) v(saen_b)} {
        if {![dict exists $data $name]} {
            error "latchtrials: the trial waveform has no $name"
        }
    }
    set ts [dict get $data time]
    set edge [expr {[lindex [edges $cycles] end] * 1e-9}]
    set before [expr {$edge - 2e-9}]
    set t [expr {$edge + $modeltrials::read_after_ns * 1e-9}]

    # Check every rising edge of the read
    set clk [dict get $data v(clk)]
    foreach rise [edges $cycles] {
        set rise [expr {$rise * 1e-9}]
        if {[hfmeas::bit [hfmeas::sample $ts $clk [expr {$rise - 2e-9}]] $vdd] ne "0" ||
            [hfmeas::bit [hfmeas::sample $ts $clk [expr {$rise + 2e-9}]] $vdd] ne "1"} {
            error "latchtrials: no rising clock edge at $rise"
        }
    }

    # Check that the column evaluated up to the edge and the latch closed after it
    if {[hfmeas::bit [hfmeas::sample $ts [dict get $data v(pre)] $before] $vdd] ne "0"} {
        error "latchtrials: the precharge is on before the edge at $edge"
    }
    set enable [dict get $data v(saen_b)]
    if {[hfmeas::bit [hfmeas::sample $ts $enable $before] $vdd] ne "0"} {
        error "latchtrials: the latch is closed before the edge at $edge"
    }
    if {[hfmeas::bit [hfmeas::sample $ts $enable $t] $vdd] ne "1"} {
        error "latchtrials: the latch is still open at $t"
    }
    return [hfmodel::trial_bit $data v(q0) $t [expr {$modeltrials::hold_ns * 1e-9}] $vdd]
}

# Read the decision of a trial from the waveform file in its folder
proc latchtrials::read_trial {folder cycles vdd} {
    return [decision [hfmeas::read_wrdata [file join $folder trial.txt]] $cycles $vdd]
}

# Run one trial at a programmed cell's resistance and return its decision, '1' for programmed
# Where T2 starts a cascade of logic inside one step, ngspice can stop with "Timestep too small".
# Such a trial is run once more with the shorter step that the chip bench uses throughout.
proc latchtrials::trial {label code cycles fuse resistance} {
    variable count
    variable step_ns
    variable fine_step_ns
    incr count
    set started [clock milliseconds]
    set folder [file join [dcthresh::setting DIR] [format "latch_%s_%02d" $label $count]]
    set bench [expr {$resistance - $fuse}]
    if {$bench <= 0.0} {
        error "latchtrials: $resistance Ohm does not exceed the fuse's $fuse Ohm"
    }
    set ohm [format %.2f $bench]
    if {[catch {modeltrials::run $folder [deck $ohm $code $cycles $folder $step_ns]} message]} {
        if {![string match -nocase "*timestep too small*" $message]} {
            error $message
        }
        puts "latch: $label trial $count stopped on a time step too small, run again with steps of $fine_step_ns ns"
        append folder _fine
        modeltrials::run $folder [deck $ohm $code $cycles $folder $fine_step_ns]
    }
    set bit [read_trial $folder $cycles [dcthresh::setting VDD]]
    puts [format "latch: %s trial %d, %.1f Ohm (bench resistor %s Ohm) at code %d over %d cycle(s), read %s (%.0f s)" \
        $label $count $resistance $ohm $code $cycles $bit [expr {([clock milliseconds] - $started) / 1000.0}]]
    flush stdout
    return $bit
}

# Record one decision and fail unless every decision so far rises with R
proc latchtrials::record {trials resistance bit} {
    if {$bit ni {0 1}} {
        error "latchtrials: trial at $resistance Ohm returned '$bit', not 0 or 1"
    }
    lappend trials [list $resistance $bit]
    set highest_zero 0.0
    set lowest_one Inf
    foreach pair $trials {
        lassign $pair r b
        if {$b == 0} {
            set highest_zero [expr {max($highest_zero, $r)}]
        } else {
            set lowest_one [expr {min($lowest_one, $r)}]
        }
    }
    if {$highest_zero >= $lowest_one} {
        error "latchtrials: read '1' at $lowest_one Ohm but '0' at $highest_zero Ohm, so the decision does not rise with R"
    }
    return $trials
}

# Find the R at which the decision of a trial command turns from '0' to '1'
# The bracket runs from below times the DC threshold to above times it. An end that reads the
# wrong bit becomes the other end of a bracket of twice the span, until the window is left.
proc latchtrials::search {command dc below above} {
    variable resolution
    variable window
    if {![string is double -strict $dc] || [catch {expr {$dc > 0.0 && $dc < Inf}} positive] || !$positive} {
        error "latchtrials: DC threshold '$dc' is not a positive resistance"
    }
    if {$below <= 0.0 || $below >= 1.0 || $above <= 1.0} {
        error "latchtrials: the bracket $below to $above does not enclose the DC threshold"
    }
    set floor [expr {$dc / $window}]
    set ceiling [expr {$dc * $window}]
    set low [expr {$dc * $below}]
    set high [expr {$dc * $above}]
    set trials {}

    # Prove the bracket at both ends
    set low_bit [{*}$command $low]
    set trials [record $trials $low $low_bit]
    set high_bit [{*}$command $high]
    set trials [record $trials $high $high_bit]

    # Widen it at the end that reads the wrong bit
    while {$low_bit != 0 || $high_bit != 1} {
        set span [expr {2.0 * log($high / $low)}]
        if {$high_bit != 1} {
            if {$high >= $ceiling} {
                error "latchtrials: no read of '1' up to $high Ohm, [format %.2f [expr {$high / $dc}]] times the DC threshold"
            }
            set low $high
            set low_bit $high_bit
            set high [expr {min($low * exp($span), $ceiling)}]
            set high_bit [{*}$command $high]
            set trials [record $trials $high $high_bit]
        } else {
            if {$low <= $floor} {
                error "latchtrials: no read of '0' down to $low Ohm, [format %.2f [expr {$low / $dc}]] times the DC threshold"
            }
            set high $low
            set high_bit $low_bit
            set low [expr {max($high / exp($span), $floor)}]
            set low_bit [{*}$command $low]
            set trials [record $trials $low $low_bit]
        }
    }

    # Bisect on log R
    while {$high / $low > 1.0 + $resolution} {
        set middle [expr {sqrt($low * $high)}]
        set bit [{*}$command $middle]
        set trials [record $trials $middle $bit]
        if {$bit == 1} {
            set high $middle
        } else {
            set low $middle
        }
    }
    return [dict create threshold [expr {sqrt($low * $high)}] low $low high $high trials $trials]
}
