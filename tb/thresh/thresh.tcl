#!/usr/bin/env tclsh
# Threshold testbench

set root [pwd]
source [file join $root tb lib hfmeas.tcl]
source [file join $root tb lib dcthresh.tcl]
set folder $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)
set cells [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]

# Write the calibration deck and local copies of its includes
set channel [open [file join $root tb thresh thresh_cal.sp] r]
set body [split [read $channel] "\n"]
close $channel
set lines [list [lindex $body 0] ".include $env(SIGNOFF_HEADER)" ".include $env(SIGNOFF_NETLIST)"]
foreach line [lrange $body 1 end] {
    if {$line eq ".include sg13g2_stdcell.spice"} {
        set line ".include $cells"
    }
    lappend lines [dcthresh::local_line $line]
}
set channel [open [file join $folder thresh_cal.sp] w]
puts $channel [join $lines "\n"]
close $channel

# Run calibration with the controller in d_cosim
puts "thresh: running calibration in $folder"
set started [clock seconds]
if {[catch {dcthresh::run_in $folder thresh_cal.sp thresh_cal.log} message]} {
    puts stderr "thresh: calibration run failed: $message"
    exit 1
}
puts "thresh: calibration run took [expr {[clock seconds] - $started}] s"
if {[catch {hfmeas::read_wrdata [file join $folder thresh_cal.dat]} data]} {
    puts stderr "thresh: $data"
    exit 1
}
set time [dict get $data time]

# Read a bus of the controller at one time
proc bus {name width t} {
    global data time vdd
    set value 0
    for {set k 0} {$k < $width} {incr k} {
        set bit [hfmeas::bit [hfmeas::sample $time [dict get $data v($name$k)] $t] $vdd]
        if {$bit eq "x"} {
            error "thresh: $name$k is between levels at $t"
        }
        set value [expr {$value | ($bit << $k)}]
    }
    return $value
}

# Take the codes that the controller drives in the normal and the margin read
set channel [open [file join $root tb thresh thresh_schedule.txt] r]
foreach line [split [read $channel] "\n"] {
    set fields [regexp -all -inline {\S+} $line]
    if {[llength $fields] == 2 && [string index $line 0] ne "#"} {
        set schedule([lindex $fields 0]) [lindex $fields 1]
    }
}
close $channel
foreach key {period first_edge normal_read margin_read} {
    if {![info exists schedule($key)]} {
        puts stderr "thresh: tb/thresh/thresh_schedule.txt has no $key"
        exit 1
    }
}
set normal_time [expr {($schedule(first_edge) + $schedule(normal_read) * $schedule(period) + 60) * 1e-9}]
set margin_time [expr {($schedule(first_edge) + $schedule(margin_read) * $schedule(period) + 60) * 1e-9}]
foreach t [list $normal_time $margin_time] {
    if {[hfmeas::bit [hfmeas::sample $time [dict get $data v(rden)] $t] $vdd] ne "1"} {
        puts stderr "thresh: no read cycle at $t (calibration unfinished or reads blocked)"
        exit 1
    }
}
set code [bus code 6 $normal_time]
set normal_code [bus cb 6 $normal_time]
set margin_code [bus cb 6 $margin_time]
puts "controller: code $code, normal read code $normal_code, margin read code $margin_code"

# Sweep a bench fuse on column 0 at each code, and calibrate by DC for comparison
puts "thresh: sweeping column 0 and calibrating the replica by DC"
if {[catch {dcthresh::thresholds [lsort -unique -integer [list $normal_code $margin_code 32]] {0}} thresholds]} {
    puts stderr "thresh: $thresholds"
    exit 1
}
set normal [dict get $thresholds $normal_code 0]
set margin [dict get $thresholds $margin_code 0]
set mid [dict get $thresholds 32 0]
if {[catch {dcthresh::calibrate} result]} {
    puts stderr "thresh: $result"
    exit 1
}
lassign $result dc_code reference
puts "column 0 thresholds: normal $normal, margin $margin, code 32 $mid; reference $reference; DC search code $dc_code"

puts "normal_err_pct = [format %.3f [expr {($normal - $reference) / $reference * 100.0}]]"
puts "margin_ratio = [format %.4f [expr {$margin / $normal}]]"
puts "mid_code_kohm = [format %.4f [expr {$mid / 1000.0}]]"
puts "code = $code"
puts "margin_code = $margin_code"
puts "dc_code = $dc_code"
