#!/usr/bin/env tclsh
# Chip testbench figures

set root [pwd]
source [file join $root tb lib hfmeas.tcl]
set folder $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)

# Read the schedule
set reads {}
set channel [open [file join $root tb chip chip_schedule.txt] r]
foreach line [split [read $channel] "\n"] {
    set fields [regexp -all -inline {\S+} $line]
    if {[llength $fields] == 0 || [string index $line 0] eq "#"} {
        continue
    }
    switch -- [lindex $fields 0] {
        read { lappend reads [lrange $fields 1 end] }
        first_permitted { set first_permitted [lrange $fields 1 end] }
        default { set schedule([lindex $fields 0]) [lrange $fields 1 end] }
    }
}
close $channel
set period [expr {$schedule(period) * 1e-9}]
set first_edge [expr {$schedule(first_edge) * 1e-9}]
proc edge {k} {
    global period first_edge
    return [expr {$first_edge + $k * $period}]
}

# Refuse a run that ngspice cut short or that ran without the controller
set failure [hfmeas::log_file_failure [file join $folder run.log]]
if {$failure ne ""} {
    puts stderr "chip: run.log: $failure"
    exit 1
}

# Load the waveforms
puts "reading [file join $folder chip_logic.dat]"
set logic [hfmeas::read_wrdata [file join $folder chip_logic.dat]]
puts "reading [file join $folder chip_raw.dat]"
set raw [hfmeas::read_wrdata [file join $folder chip_raw.dat]]
set time [dict get $logic time]

# Linearize pads a cut-short run with zeros, so the unresampled data must reach the end
foreach key {standby_window standby_high_window} {
    if {![info exists schedule($key)] || [llength $schedule($key)] != 2} {
        puts stderr "chip: tb/chip/chip_schedule.txt has no $key"
        exit 1
    }
}
set stop [expr {max([lindex $schedule(standby_window) 1], [lindex $schedule(standby_high_window) 1]) * 1e-9}]
if {[lindex [dict get $raw time] end] < $stop - 1e-12} {
    puts stderr "chip: the run ends at [lindex [dict get $raw time] end] s, before $stop s"
    exit 1
}

# Read the output byte just before an edge
proc byte_at {k} {
    global logic time vdd
    set bits {}
    for {set c 0} {$c < 8} {incr c} {
        lappend bits [hfmeas::bit [hfmeas::sample $time [dict get $logic v(dout$c)] [expr {[edge $k] - 2e-9}]] $vdd]
    }
    return $bits
}
proc expected_bits {byte} {
    set bits {}
    for {set c 0} {$c < 8} {incr c} {
        lappend bits [expr {($byte >> $c) & 1}]
    }
    return $bits
}

# Count the pattern bits
set expected {}
set actual {}
set margin_reads {}
foreach read $reads {
    lassign $read k byte kind
    set got [byte_at $k]
    puts "edge $k: read [lreverse $got], expected [lreverse [expected_bits $byte]] ($kind)"
    if {$kind eq "pattern"} {
        set expected [concat $expected [expected_bits $byte]]
        set actual [concat $actual $got]
    } else {
        lappend margin_reads [expr {[hfmeas::bits_ok [expected_bits $byte] $got] == 8}]
    }
}
set bits_ok [hfmeas::bits_ok $expected $actual]

# Find the first permitted read after the program pulse
lassign $first_permitted from to byte
set accepted ""
for {set k $from} {$k <= $to} {incr k} {
    set busy [hfmeas::bit [hfmeas::sample $time [dict get $logic v(busy)] [expr {[edge $k] - 1e-9}]] $vdd]
    if {$busy eq "0"} {
        set accepted $k
        break
    }
}
if {$accepted eq ""} {
    puts "no edge with busy low between $from and $to"
    set busy_fall [edge $to]
    lappend margin_reads 0
} else {
    set busy_fall [edge $accepted]
    set got [byte_at [expr {$accepted + 2}]]
    puts "first permitted read at edge $accepted: read [lreverse $got], expected [lreverse [expected_bits $byte]]"
    lappend margin_reads [expr {[hfmeas::bits_ok [expected_bits $byte] $got] == 8}]
}
set margin_ok [expr {[llength $margin_reads] == 2 && [lsearch $margin_reads 0] < 0}]

# Count calibration cycles from reset release to ready
set release [hfmeas::crossing $time [dict get $logic v(rst_n)] [expr {$vdd / 2}] rise]
if {[catch {hfmeas::crossing $time [dict get $logic v(ready)] [expr {$vdd / 2}] rise} ready_time]} {
    puts "ready never rises"
    set cal_cycles 999
} else {
    set cal_cycles 0
    for {set k 0} {[edge $k] < $ready_time} {incr k} {
        if {[edge $k] > $release} {
            incr cal_cycles
        }
    }
}

# Peak fuse current outside the program pulse
lassign $schedule(read_window) t0 t1
set peak [hfmeas::peak [dict get $raw time] [dict get $raw ifmax] [expr {$t0 * 1e-9}] [expr {$t1 * 1e-9}]]
set after [expr {max($busy_fall, [lindex $schedule(read_window_after_busy) 0] * 1e-9)}]
set stop [expr {[lindex $schedule(read_window_after_busy) 1] * 1e-9}]
set peak [expr {max($peak, [hfmeas::peak [dict get $raw time] [dict get $raw ifmax] $after $stop])}]

# Average supply currents of both supplies
lassign $schedule(supply_window) t0 t1
set t0 [expr {$t0 * 1e-9}]
set t1 [expr {$t1 * 1e-9}]
set idd [expr {[hfmeas::average $time [dict get $logic qdd] $t0 $t1] + [hfmeas::average $time [dict get $logic qpp] $t0 $t1]}]
# Standby with the clock stopped low and stopped high, and the worse of the two
foreach {name key} {low standby_window high standby_high_window} {
    lassign $schedule($key) t0 t1
    set t0 [expr {$t0 * 1e-9}]
    set t1 [expr {$t1 * 1e-9}]
    set standby_$name [expr {[hfmeas::average $time [dict get $logic qdd] $t0 $t1] + [hfmeas::average $time [dict get $logic qpp] $t0 $t1]}]
}
set standby [hfmeas::worst [list $standby_low $standby_high]]

# Thin-oxide stress over the whole run
set thin [hfmeas::peak [dict get $raw time] [dict get $raw thin] [lindex [dict get $raw time] 0] [lindex [dict get $raw time] end]]

# Calibrated code at the end of the run
set code 0
for {set k 0} {$k < 6} {incr k} {
    if {[hfmeas::bit [lindex [dict get $logic v(code$k)] end] $vdd] eq "1"} {
        set code [expr {$code | (1 << $k)}]
    }
}

puts "bits_ok = $bits_ok"
puts "cal_cycles = $cal_cycles"
puts "read_peak_ua = [format %.3f [expr {$peak * 1e6}]]"
puts "idd_read_ma = [format %.4f [expr {$idd * 1e3}]]"
puts "standby_ua = [format %.4f [expr {$standby * 1e6}]]"
puts "standby_clock_low_ua = [format %.4f [expr {$standby_low * 1e6}]]"
puts "standby_clock_high_ua = [format %.4f [expr {$standby_high * 1e6}]]"
puts "thin_max_v = [format %.4f $thin]"
puts "margin_ok = $margin_ok"
puts "chip_code = $code"

# Name the core that ran: 1 for the extracted layout, 0 for the schematic
puts "core_extracted = [expr {[hfmeas::core_view [file join $folder cells.spice]] eq "extracted"}]"
