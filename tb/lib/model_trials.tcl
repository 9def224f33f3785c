# Latched calibration trials of the replica on transistors

source [file join [file dirname [info script]] model_blocks.tcl]

namespace eval modeltrials {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]

    # Clock of one trial: high from the start, low for 20 ns, then one 100 ns read cycle
    variable fall_ns 10.0
    variable start_ns 30.0
    variable period_ns 100.0
    variable edge_ns 0.5

    # The decision is read once the latch has closed, and must hold for the rest of the run
    variable read_after_ns 10.0
    variable hold_ns 2.0
}

# Write one controller output as a static level behind the bench's source impedance
proc modeltrials::static_input {name level} {
    return "v$name ${name}_src 0 $level\nr$name ${name}_src $name 1k\nc$name $name 0 5f\n"
}

# Write the deck of one trial: the read phases, drivers, drawn core and replica column at one code
proc modeltrials::deck {code folder} {
    variable fall_ns
    variable start_ns
    variable period_ns
    variable edge_ns
    variable read_after_ns
    variable hold_ns
    variable root
    set vdd [dcthresh::setting VDD]
    set vpp [dcthresh::setting VPP]
    set decision [expr {$start_ns + $period_ns + $read_after_ns}]
    set stop [expr {$decision + $hold_ns}]

    set text [modelblocks::head "replica calibration trial at code $code"]
    append text ".include [dcthresh::local_copy [file join $root spice hf_phase.spice]]\n"
    append text [modelblocks::replica_subckt]

    # The clock starts high, so the operating point finds every latch transparent
    set rise [expr {$start_ns + $period_ns}]
    append text "\n* clock\n"
    append text "vclk clk_src 0 pwl(0 $vdd ${fall_ns}n $vdd [expr {$fall_ns + $edge_ns}]n 0 ${start_ns}n 0"
    append text " [expr {$start_ns + $edge_ns}]n $vdd [expr {$start_ns + 50}]n $vdd"
    append text " [expr {$start_ns + 50 + $edge_ns}]n 0 ${rise}n 0 [expr {$rise + $edge_ns}]n $vdd)\n"
    append text "rclk clk_src clk 100\ncclk clk 0 5f\n"

    append text "\n* controller outputs of a replica read at this code\n"
    append text [static_input rden_c $vdd]
    append text [static_input rep_c $vdd]
    for {set bit 0} {$bit < 6} {incr bit} {
        append text [static_input cb_c$bit [expr {(($code >> $bit) & 1) ? $vdd : 0}]]
    }
    append text "vlow low 0 0\n"

    append text "\n* read phases and delay taps as in hf_top, no data row and no program select\n"
    append text [hfdeck::phase [hfdeck::tie [concat {wwl_c preoff_c extend_c ready_c} [hfdeck::group row_c 0 15] [hfdeck::group psel_c 0 7]] low]]

    append text "
* replica word line and read switch drivers
xlsrep rwlrep_in rwl_lsrep vdd vpp 0 hf_ls
xslewrep rwl_lsrep rwl_rep 0 hf_slew
xlsrden rden_in rden vdd vpp 0 hf_ls

* the drawn core with the replica column and column 0
xcore bl_rep bl0 s_rep s0 rden srst saen_b pu_b0 pu_b1 pu_b2 pu_b3 pu_b4 pu_b5 drep d0 vdd 0 hf_core
xpre_rep bl_rep pre 0 hf_pre
xpsw_rep vpp vpp bl_rep hf_psw
xrep bl_rep rwl_rep 0 model_replica
xpre0 bl0 pre 0 hf_pre
xpsw0 vpp vpp bl0 hf_psw
xbrep q_rep drep vdd 0 sg13g2_buf_1
xbq0 q0 d0 vdd 0 sg13g2_buf_1

* columns 1 to 7 on the shared drivers; calibration selects no data row, so each
* bitline is its 1.3 pF budget
"
    append text "cbl0 bl0 0 1.3p\n"
    for {set c 1} {$c < 8} {incr c} {
        append text "xcol$c bl$c pre srst saen_b rden vpp pu_b0 pu_b1 pu_b2 pu_b3 pu_b4 pu_b5 d$c vdd vpp 0 hf_colio\n"
        append text "cbl$c bl$c 0 1.3p\n"
    }

    append text "
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* keep every step short, so that no step spans a latch or a level shifter flipping
tran 0.1n ${stop}n 0 0.25n
linearize v(clk) v(q_rep) v(s_rep) v(pre)
wrdata [file join $folder trial.txt] v(clk) v(q_rep) v(s_rep) v(pre)
.endc
.end
"
    return $text
}

# Run a trial deck in its own folder and fail on any simulator error. The output and error
# streams go to separate logs, because a warning that ngspice writes to its error stream
# while a device model prints on the output would otherwise be read in the middle of a line.
proc modeltrials::run {folder deck} {
    file mkdir $folder
    set channel [open [file join $folder deck.sp] w]
    puts $channel $deck
    close $channel
    set here [pwd]
    cd $folder
    set failed [catch {exec ngspice -b deck.sp > run.log 2> run.err} message]
    cd $here
    foreach log {run.log run.err} {
        set line [hfmeas::log_file_failure [file join $folder $log]]
        if {$line ne ""} {
            error "modeltrials: [file join $folder $log]: $line"
        }
    }
    if {$failed} {
        error "modeltrials: ngspice failed in $folder: $message"
    }
}

# Run one trial and return the replica's latched decision
proc modeltrials::trial {code} {
    variable start_ns
    variable period_ns
    variable read_after_ns
    variable hold_ns
    set name model_trial_$code
    set folder [file join [dcthresh::setting DIR] $name]
    run $folder [deck $code $folder]
    set data [hfmeas::read_wrdata [file join $folder trial.txt]]

    # The decision edge must be where the schedule puts it
    set vdd [dcthresh::setting VDD]
    set edge [expr {($start_ns + $period_ns) * 1e-9}]
    set ts [dict get $data time]
    set clk [dict get $data v(clk)]
    if {[hfmeas::bit [hfmeas::sample $ts $clk [expr {$edge - 2e-9}]] $vdd] ne "0" ||
        [hfmeas::bit [hfmeas::sample $ts $clk [expr {$edge + 2e-9}]] $vdd] ne "1"} {
        error "modeltrials: no rising clock edge at $edge"
    }
    set t [expr {$edge + $read_after_ns * 1e-9}]
    return [hfmodel::trial_bit $data v(q_rep) $t [expr {$hold_ns * 1e-9}] $vdd]
}

# Successive approximation for the lowest code at which the replica latches '1'; 64 for none
proc modeltrials::calibrate {} {
    set low 0
    foreach step {32 16 8 4 2 1} {
        set code [expr {$low + $step}]
        set started [clock seconds]
        set bit [trial $code]
        puts "model: transistor trial at code $code latched $bit ([expr {[clock seconds] - $started}] s)"
        if {$bit == 0} {
            set low $code
        }
    }
    return [expr {$low + 1}]
}
