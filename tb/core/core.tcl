#!/usr/bin/env tclsh
# Core read-current testbench

set root [pwd]
source [file join $root tb lib hfmeas.tcl]
source [file join $root tb lib hfdeck.tcl]

# Read one sign-off setting from the environment
proc setting {name} {
    if {![info exists ::env(SIGNOFF_$name)] || $::env(SIGNOFF_$name) eq ""} {
        puts stderr "core: SIGNOFF_$name is not set"
        exit 1
    }
    return $::env(SIGNOFF_$name)
}

set folder [setting DIR]
set vdd [setting VDD]
set vpp [setting VPP]
set netlist [setting NETLIST]
set cells [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
set rows 16
set period 100
set first_edge 50

# Find the subcircuits that sign-off supplies, and take the other leaves from spice/
set channel [open $netlist r]
set supplied [regexp -all -inline -line {^\s*\.subckt\s+(\S+)} [read $channel]]
close $channel
set names {}
foreach {line name} $supplied {
    lappend names [string tolower $name]
}
if {"hf_core" ni $names} {
    puts stderr "core: $netlist holds no hf_core"
    exit 1
}
set includes [list [setting HEADER] $netlist]
foreach leaf {hf_fuse hf_ref hf_cellfet hf_pre hf_psw hf_rsw hf_pullup hf_sense hf_ls hf_dly hf_slew} {
    if {$leaf ni $names} {
        lappend includes [file join $root spice $leaf.spice]
    }
}
lappend includes [file join $root spice hf_phase.spice] $cells

# Write the column loads: replica with hf_ref in row 0, column 0 with an ammeter in row 0
proc column_loads {} {
    global rows
    set text "\n* replica column, reference in row 0\n"
    set previous bl_rep
    for {set r 0} {$r < $rows} {incr r} {
        append text "rbr$r $previous blr$r 0.3\ncbr$r blr$r 0 18f\n"
        set previous blr$r
    }
    append text "vam_rep blr0 blr0m 0\nxfr0 blr0m fnr0 0 hf_ref\nxqr0 fnr0 0 rwl_rep 0 hf_cellfet\n"
    for {set r 1} {$r < $rows} {incr r} {
        append text "xfr$r blr$r fnr$r 0 hf_fuse\nxqr$r fnr$r 0 0 0 hf_cellfet\n"
    }
    append text "\n* column 0, intact fuse in row 0, 20 kOhm programmed bench fuse in row 1\n"
    set previous bl0
    for {set r 0} {$r < $rows} {incr r} {
        append text "rb$r $previous bl0_$r 0.3\ncb$r bl0_$r 0 18f\n"
        set previous bl0_$r
    }
    append text "vam0 bl0_0 bl0m 0\nxf0 bl0m fn0 0 hf_fuse\nxq0 fn0 0 rwl0 0 hf_cellfet\n"
    append text "xf1 bl0_1 fp1 0 hf_fuse\nrprog1 fp1 fn1 20k\nxq1 fn1 0 rwl1 0 hf_cellfet\n"
    for {set r 2} {$r < $rows} {incr r} {
        append text "xf$r bl0_$r fn$r 0 hf_fuse\nxq$r fn$r 0 0 0 hf_cellfet\n"
    }
    return $text
}

# Write the deck head: models, cells and supplies
proc head {title} {
    global includes vdd vpp
    set text "* $title\n"
    foreach path $includes {
        append text ".include $path\n"
    }
    append text "\n* supplies\nvdd vdd 0 $vdd\nvpp vpp 0 $vpp\n"
    return $text
}

# Run a deck in its own folder and return its log, failing on any simulator error
proc run {name deck} {
    global folder env
    set here [file join $folder $name]
    file mkdir $here
    set channel [open [file join $here deck.sp] w]
    puts $channel $deck
    close $channel
    puts "core: running $name in $here"
    set failed [catch {exec ngspice -b [file join $here deck.sp] > [file join $here run.log] 2>@1} message]
    set channel [open [file join $here run.log] r]
    set log [read $channel]
    close $channel
    if {$failed} {
        puts stderr "core: ngspice failed in $here: $message"
        exit 1
    }
    set voiding [hfmeas::log_failure $log]
    if {$voiding ne ""} {
        puts stderr "core: $here/run.log: $voiding"
        exit 1
    }
    return $log
}

# Search the replica for the lowest code that reads '1', by operating points
set deck [head "core calibration by operating points"]
append deck "
* read mode held static: S released, latch open, reference row selected
vsrst srst 0 0
vsaen saen_b 0 0
vrden rden 0 $vpp
vrwl rwl_rep 0 $vpp
vrwl0 rwl0 0 0
vrwl1 rwl1 0 0
xpre_rep bl_rep 0 0 hf_pre
xpsw_rep vpp vpp bl_rep hf_psw
xpre0 bl0 0 0 hf_pre
xpsw0 vpp vpp bl0 hf_psw
"
for {set bit 0} {$bit < 6} {incr bit} {
    append deck "vpu$bit pu_b$bit 0 $vdd\n"
}
append deck "xcore bl_rep bl0 s_rep s0 rden srst saen_b pu_b0 pu_b1 pu_b2 pu_b3 pu_b4 pu_b5 q_rep dout0 vdd 0 hf_core\n"
append deck [column_loads]
append deck "
.control
set num_threads=1
set low = 0
foreach step 32 16 8 4 2 1
let t = \$low + \$step
set trial = \"\$&t\"
"
for {set bit 0} {$bit < 6} {incr bit} {
    set weight [expr {1 << $bit}]
    append deck "let b$bit = floor(t / $weight) - 2 * floor(t / [expr {2 * $weight}])\n"
    append deck "alter vpu$bit dc = $vdd * (1 - b$bit)\n"
}
append deck "op
if v(q_rep) < [expr {$vdd / 2.0}]
set low = \$trial
end
end
let code = \$low + 1
echo \"core_code \$&code\"
.endc
.end
"
set log [run calibrate $deck]
if {![regexp -line {^core_code (\S+)\s*$} $log -> code] || ![string is double -strict $code]} {
    puts stderr "core: the calibration run printed no code"
    exit 1
}
set code [expr {int($code)}]
if {$code > 63} {
    puts stderr "core: the replica reads '0' at every code"
    exit 1
}
set margin_code [expr {(2 * $code) / 3}]
puts "core: replica code $code, margin code $margin_code"

# Take the controller's fastest clock-to-output from its d_cosim model
set cosim [hfmeas::read_text [file join $root tb lib hf_ctrl_cosim.spice]]
if {![regexp -line {^\.model\s+ctrl_rtl\s+d_cosim\s.*\mdelay=(\S+)n\s*$} $cosim -> fast_delay]
        || ![string is double -strict $fast_delay] || $fast_delay <= 0 || $fast_delay >= 10} {
    puts stderr "core: no clock-to-output in ns found in tb/lib/hf_ctrl_cosim.spice"
    exit 1
}
set delays [list fast $fast_delay 2ns 2.0]

# Build the read schedule as {read row code extend}, one step a cycle
# Two reads of the intact row 0 at the code and one at the margin code over two cycles
# are followed by the programmed row 1 and row 0 again, so a read follows each row in
# both orders.
set plan [list {0 0 0 0} {0 0 0 0} [list 1 0 $code 0] [list 1 0 $code 0] \
    [list 1 0 $margin_code 1] [list 1 0 $margin_code 0] [list 1 0 $code 0] \
    [list 1 1 $code 0] [list 1 0 $code 0] {0 0 0 0}]
set cycles [llength $plan]
set stop [expr {$first_edge + $cycles * $period}]
set first_read 2
set expected {0 0 0 0 0 1 0}

# Return a PWL source of one controller output, changing delay ns after each edge
proc controller_pwl {name values delay} {
    global first_edge period vdd
    set points [list 0 [expr {[lindex $values 0] ? $vdd : 0}]]
    set level [lindex $values 0]
    set k 0
    foreach value $values {
        if {$value != $level} {
            set t [expr {$first_edge + $k * $period + $delay}]
            lappend points ${t}n [expr {$level ? $vdd : 0}] [expr {$t + 0.5}]n [expr {$value ? $vdd : 0}]
            set level $value
        }
        incr k
    }
    lappend points ${::stop}n [expr {$level ? $vdd : 0}]
    return "v$name ${name}_src 0 pwl([join $points])\nr$name ${name}_src $name 1k\nc$name $name 0 5f\n"
}

# Write the circuit of the read cycles, all but the controller's outputs
set circuit "\n* clock, 10 MHz, from a kit buffer\n"
set points {0 0}
for {set k 0} {$k <= $cycles} {incr k} {
    set rise [expr {$first_edge + $k * $period}]
    lappend points [expr {$rise - 0.25}]n 0 [expr {$rise + 0.25}]n $vdd [expr {$rise + 49.75}]n $vdd [expr {$rise + 50.25}]n 0
}
append circuit "vclk clk_src 0 pwl([join $points])\nrclk clk_src clk_in 100\nxclk clk clk_in vdd 0 sg13g2_buf_4\n"

append circuit "\nvlow low 0 0\n"

# Read-phase logic and delay taps as in hf_top, with the other rows and columns tied low
set nets [hfdeck::tie [concat {rep_c wwl_c preoff_c} [hfdeck::group row_c 2 15] [hfdeck::group psel_c 0 7]] low]
for {set r 2} {$r < 16} {incr r} {
    dict set nets rwl_in$r rwl_in_unused$r
}
append circuit "\n* read phases\n" [hfdeck::phase $nets]

append circuit "
* word-line and read-switch drivers
xls0 rwl_in0 rwl_ls0 vdd vpp 0 hf_ls
xslew0 rwl_ls0 rwl0 0 hf_slew
xls1 rwl_in1 rwl_ls1 vdd vpp 0 hf_ls
xslew1 rwl_ls1 rwl1 0 hf_slew
xlsrep rwlrep_in rwl_lsrep vdd vpp 0 hf_ls
xslewrep rwl_lsrep rwl_rep 0 hf_slew
xlsrden rden_in rden vdd vpp 0 hf_ls
cwl0 rwl0 0 100f
cwl1 rwl1 0 100f
cwlrep rwl_rep 0 100f
"
for {set k 1} {$k < 8} {incr k} {
    append circuit "xwd$k 0 0 rwl0 0 hf_cellfet\nxwe$k 0 0 rwl1 0 hf_cellfet\nxwdr$k 0 0 rwl_rep 0 hf_cellfet\n"
}

append circuit "
* the core, its precharge and program switches, and the S wire estimates
xcore bl_rep bl0 s_rep s0 rden srst saen_b pu_b0 pu_b1 pu_b2 pu_b3 pu_b4 pu_b5 q_rep dout0 vdd 0 hf_core
xpre_rep bl_rep pre 0 hf_pre
xpsw_rep vpp vpp bl_rep hf_psw
xpre0 bl0 pre 0 hf_pre
xpsw0 vpp vpp bl0 hf_psw

* the other seven columns' loads on the shared drivers
"
for {set c 1} {$c < 8} {incr c} {
    append circuit "xpl$c blx$c pre 0 hf_pre\nxrl$c blx$c rden sx$c 0 hf_rsw\nxul$c vdd sx$c pu_b0 pu_b1 pu_b2 pu_b3 pu_b4 pu_b5 hf_pullup\nxsl$c sx$c srst saen_b dx$c vdd 0 hf_sense\ncsx$c sx$c 0 30f\n"
    append circuit "xfl$c blx$c fnx$c 0 hf_fuse\nxql$c fnx$c 0 0 0 hf_cellfet\ncblx$c blx$c 0 0.29p\n"
}
append circuit [column_loads]
append circuit "
* output loads, a kit gate each
xqrep q_rep_b q_rep vdd 0 sg13g2_inv_1
xq0 dout0_b dout0 vdd 0 sg13g2_inv_1
"

# Split the schedule into one level list for each controller output
set rden {}
set rows0 {}
set rows1 {}
for {set bit 0} {$bit < 6} {incr bit} {
    set cb($bit) {}
}
# ready is low in the first cycle only, as at the end of calibration, so that hf_dly runs
# once and clears the code and RDEN latches before its input is gated
set extend {}
set ready {}
foreach step $plan {
    lassign $step read row value stretch
    lappend rden $read
    lappend extend $stretch
    lappend ready [expr {[llength $ready] > 0}]
    lappend rows0 [expr {$read && $row == 0}]
    lappend rows1 [expr {$read && $row == 1}]
    for {set bit 0} {$bit < 6} {incr bit} {
        lappend cb($bit) [expr {($value >> $bit) & 1}]
    }
}

# Write the read-cycle deck with the controller's outputs delay ns after each edge
proc read_deck {delay data} {
    global code circuit rden rows0 rows1 cb stop extend ready period
    set deck [head "core read cycles at code $code, controller outputs $delay ns after each edge"]
    append deck "\n* controller outputs\n"
    append deck [controller_pwl rden_c $rden $delay]
    # extend comes from a falling-edge flip-flop of the controller
    append deck [controller_pwl extend_c $extend [expr {$delay + $period / 2}]]
    append deck [controller_pwl ready_c $ready $delay]
    append deck [controller_pwl row_c0 $rows0 $delay]
    append deck [controller_pwl row_c1 $rows1 $delay]
    for {set bit 0} {$bit < 6} {incr bit} {
        append deck [controller_pwl cb_c$bit $cb($bit) $delay]
    }
    append deck $circuit "
.control
set num_threads=1
tran 0.1n ${stop}n 0 0.5n
let ifuse = i(vam0)
set wr_singlescale
set wr_vecnames
wrdata $data ifuse v(dout0) v(rwl0) v(rwl1) v(pre) v(clk) v(bl0) v(s0)
.endc
.end
"
    return $deck
}

# Run the read cycles at each controller timing, the fastest in tran/
set peaks {}
set zeros 0
set ones 0
set wrong 0
foreach {label delay} $delays {
    set name [expr {$label eq "fast" ? "tran" : "tran_$label"}]
    set data [file join $folder $name fuse.dat]
    run $name [read_deck $delay $data]
    set wave [hfmeas::read_wrdata $data]

    # Take the peak fuse current from the first read's edge to the end
    set t0 [expr {($first_edge + $first_read * $period) * 1e-9}]
    set t1 [expr {($stop - 1) * 1e-9}]
    set peak [hfmeas::peak [dict get $wave time] [dict get $wave ifuse] $t0 $t1]
    dict set peaks $label $peak

    # Read each latched bit 2 ns before the edge that ends its cycle
    set bits {}
    for {set k $first_read} {$k < $cycles - 1} {incr k} {
        set t [expr {($first_edge + ($k + 1) * $period - 2) * 1e-9}]
        lappend bits [hfmeas::bit [hfmeas::sample [dict get $wave time] [dict get $wave v(dout0)] $t] $vdd]
    }
    foreach want $expected got $bits {
        if {$got ne $want} {
            incr wrong
        } elseif {$want} {
            incr ones
        } else {
            incr zeros
        }
    }
    puts "core: outputs $delay ns after the edge, peak [format %.3f [expr {$peak * 1e6}]] uA, read $bits for $expected"
}

set reads [expr {[llength $delays] / 2 * [llength $expected]}]
puts "core: intact fuse read as '0' and programmed fuse as '1' in [expr {$reads - $wrong}] of $reads reads"
puts "read_peak_ua = [format %.3f [expr {[hfmeas::worst [dict values $peaks]] * 1e6}]]"
puts "read_peak_fastctl_ua = [format %.3f [expr {[dict get $peaks fast] * 1e6}]]"
puts "read_peak_2ns_ua = [format %.3f [expr {[dict get $peaks 2ns] * 1e6}]]"
puts "code = $code"
puts "zeros_read = $zeros"
puts "ones_read = $ones"
if {$wrong} {
    puts stderr "core: $wrong of $reads reads returned the wrong bit"
    exit 1
}
