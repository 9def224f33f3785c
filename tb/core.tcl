#!/usr/bin/env tclsh
# Core read-current testbench

set root [pwd]
source [file join $root tb hfmeas.tcl]
source [file join $root tb hfdeck.tcl]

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
    append text "\n* column 0, intact fuse in row 0\n"
    set previous bl0
    for {set r 0} {$r < $rows} {incr r} {
        append text "rb$r $previous bl0_$r 0.3\ncb$r bl0_$r 0 18f\n"
        set previous bl0_$r
    }
    append text "vam0 bl0_0 bl0m 0\nxf0 bl0m fn0 0 hf_fuse\nxq0 fn0 0 rwl0 0 hf_cellfet\n"
    for {set r 1} {$r < $rows} {incr r} {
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
    foreach line [split $log "\n"] {
        if {[regexp -nocase {^\s*(warning|note)\M} $line]} {
            continue
        }
        if {[regexp -nocase {\merror\M|aborted|singular matrix|timestep too small|no convergence|\mfailed\M|fatal} $line]} {
            puts stderr "core: $here/run.log: $line"
            exit 1
        }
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

# Build the read schedule: idle, three reads of row 0 (code, code, margin), one more at code, idle
set plan [list {0 0 0} {0 0 0} [list 1 1 $code] [list 1 1 $code] [list 1 1 $margin_code] [list 1 1 $code] {0 0 0} {0 0 0}]
set cycles [llength $plan]
set stop [expr {$first_edge + $cycles * $period}]

# Return a PWL source of one controller output, changing 2.5 ns after each edge
proc controller_pwl {name values} {
    global first_edge period vdd
    set points [list 0 [expr {[lindex $values 0] ? $vdd : 0}]]
    set level [lindex $values 0]
    set k 0
    foreach value $values {
        if {$value != $level} {
            set t [expr {$first_edge + $k * $period + 2.5}]
            lappend points ${t}n [expr {$level ? $vdd : 0}] [expr {$t + 0.5}]n [expr {$value ? $vdd : 0}]
            set level $value
        }
        incr k
    }
    lappend points ${::stop}n [expr {$level ? $vdd : 0}]
    return "v$name ${name}_src 0 pwl([join $points])\nr$name ${name}_src $name 1k\nc$name $name 0 5f\n"
}

set deck [head "core read cycles at code $code"]
append deck "\n* clock, 10 MHz, from a kit buffer\n"
set points {0 0}
for {set k 0} {$k <= $cycles} {incr k} {
    set rise [expr {$first_edge + $k * $period}]
    lappend points [expr {$rise - 0.25}]n 0 [expr {$rise + 0.25}]n $vdd [expr {$rise + 49.75}]n $vdd [expr {$rise + 50.25}]n 0
}
append deck "vclk clk_src 0 pwl([join $points])\nrclk clk_src clk_in 100\nxclk clk clk_in vdd 0 sg13g2_buf_4\n"

append deck "\n* controller outputs\n"
set rden {}
set rows0 {}
for {set bit 0} {$bit < 6} {incr bit} {
    set cb($bit) {}
}
foreach step $plan {
    lassign $step read row value
    lappend rden $read
    lappend rows0 $row
    for {set bit 0} {$bit < 6} {incr bit} {
        lappend cb($bit) [expr {($value >> $bit) & 1}]
    }
}
append deck [controller_pwl rden_c $rden]
append deck [controller_pwl row_c0 $rows0]
for {set bit 0} {$bit < 6} {incr bit} {
    append deck [controller_pwl cb_c$bit $cb($bit)]
}
append deck "vlow low 0 0\n"

# Read-phase logic and delay taps as in hf_top, with the other rows and columns tied low
set nets [hfdeck::tie [concat {rep_c wwl_c preoff_c} [hfdeck::group row_c 1 15] [hfdeck::group psel_c 0 7]] low]
for {set r 1} {$r < 16} {incr r} {
    dict set nets rwl_in$r rwl_in_unused$r
}
append deck "\n* read phases\n" [hfdeck::phase $nets]

append deck "
* word-line and read-switch drivers
xls0 rwl_in0 rwl_ls0 vdd vpp 0 hf_ls
xslew0 rwl_ls0 rwl0 0 hf_slew
xlsrep rwlrep_in rwl_lsrep vdd vpp 0 hf_ls
xslewrep rwl_lsrep rwl_rep 0 hf_slew
xlsrden rden_in rden vdd vpp 0 hf_ls
cwl0 rwl0 0 100f
cwlrep rwl_rep 0 100f
"
for {set k 1} {$k < 8} {incr k} {
    append deck "xwd$k 0 0 rwl0 0 hf_cellfet\nxwdr$k 0 0 rwl_rep 0 hf_cellfet\n"
}

append deck "
* the core, its precharge and program switches, and the S wire estimates
xcore bl_rep bl0 s_rep s0 rden srst saen_b pu_b0 pu_b1 pu_b2 pu_b3 pu_b4 pu_b5 q_rep dout0 vdd 0 hf_core
xpre_rep bl_rep pre 0 hf_pre
xpsw_rep vpp vpp bl_rep hf_psw
xpre0 bl0 pre 0 hf_pre
xpsw0 vpp vpp bl0 hf_psw

* the other seven columns' loads on the shared drivers
"
for {set c 1} {$c < 8} {incr c} {
    append deck "xpl$c blx$c pre 0 hf_pre\nxrl$c blx$c rden sx$c 0 hf_rsw\nxul$c vdd sx$c pu_b0 pu_b1 pu_b2 pu_b3 pu_b4 pu_b5 hf_pullup\nxsl$c sx$c srst saen_b dx$c vdd 0 hf_sense\ncsx$c sx$c 0 30f\n"
    append deck "xfl$c blx$c fnx$c 0 hf_fuse\nxql$c fnx$c 0 0 0 hf_cellfet\ncblx$c blx$c 0 0.29p\n"
}
append deck [column_loads]
append deck "
* output loads, a kit gate each
xqrep q_rep_b q_rep vdd 0 sg13g2_inv_1
xq0 dout0_b dout0 vdd 0 sg13g2_inv_1

.control
set num_threads=1
tran 0.1n ${stop}n 0 0.5n
let ifuse = i(vam0)
set wr_singlescale
set wr_vecnames
wrdata [file join $folder tran fuse.dat] ifuse v(dout0) v(rwl0) v(pre) v(clk) v(bl0) v(s0)
.endc
.end
"
run tran $deck

# Peak fuse current over the whole read cycles, from the first read's edge to the end
set data [hfmeas::read_wrdata [file join $folder tran fuse.dat]]
set t0 [expr {($first_edge + 2 * $period) * 1e-9}]
set t1 [expr {($stop - 1) * 1e-9}]
set peak [hfmeas::peak [dict get $data time] [dict get $data ifuse] $t0 $t1]

# Check that every read of the intact fuse returned '0'
set zeros 0
for {set k 3} {$k <= 6} {incr k} {
    set t [expr {($first_edge + $k * $period - 2) * 1e-9}]
    if {[hfmeas::bit [hfmeas::sample [dict get $data time] [dict get $data v(dout0)] $t] $vdd] eq "0"} {
        incr zeros
    }
}
puts "core: intact fuse read as '0' in $zeros of 4 reads"
puts "read_peak_ua = [format %.3f [expr {$peak * 1e6}]]"
puts "code = $code"
puts "zeros_read = $zeros"
