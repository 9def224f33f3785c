#!/usr/bin/env tclsh
# Chip testbench plots

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tb lib hfmeas.tcl]

if {[llength $argv] != 2} {
    puts stderr "usage: plot_chip.tcl RUN_FOLDER OUTPUT_FOLDER"
    exit 2
}
lassign $argv folder output

proc fail {text} {
    puts stderr "plot_chip: $text"
    exit 1
}

# Read both data files and check their vectors
set logic [file join $folder chip_logic.dat]
set raw [file join $folder chip_raw.dat]
set logic_names {v(rst_n) v(ready) v(busy) v(cal_fail)}
for {set c 0} {$c < 8} {incr c} {
    lappend logic_names v(dout$c)
}
foreach {path names} [list $logic $logic_names $raw {ifmax thin}] {
    if {![file isfile $path]} {
        fail "no $path; run the chip testbench first"
    }
    if {[catch {hfmeas::read_wrdata $path} data]} {
        fail $data
    }
    foreach name $names {
        if {![dict exists $data $name]} {
            fail "no vector $name in $path"
        }
    }
    set vectors($path) [dict keys $data]
}
file mkdir $output

# Return gnuplot's column number of a vector
proc column {path name} {
    global vectors
    return [expr {[lsearch -exact $vectors($path) $name] + 1}]
}

# Return plot clauses for logic traces stacked 1.5 V apart, each titled with its offset
proc stacked {path names} {
    set plots {}
    set offset 0.0
    foreach name $names {
        set title [string range $name 2 end-1]
        if {$offset > 0} {
            append title [format ", +%g V" $offset]
        }
        lappend plots "'$path' using (\$1*1e6):(\$[column $path $name]+$offset) with lines title '$title'"
        set offset [expr {$offset + 1.5}]
    }
    return [join $plots {, }]
}

# Write one gnuplot script for all plots
set lines [list "set terminal pngcairo noenhanced size 900,640 font ',10'" "set grid" \
    "set key outside right top" "set lmargin 10" "set rmargin 26" "set autoscale xfix"]

lappend lines "set output '[file join $output chip_sequence.png]'"
lappend lines "set multiplot layout 3,1 title 'hayfuse chip testbench: power-up, calibration, reads, program'"
lappend lines "set ylabel 'V, traces offset by 1.5 V each'" "unset xlabel" "set offsets 0, 0, 0.4, 0.4"
lappend lines "plot [stacked $logic {v(rst_n) v(ready) v(busy) v(cal_fail)}]"
lappend lines "plot [stacked $logic [lrange $logic_names 4 end]]"
lappend lines "set xlabel 'time (us)'" "set ylabel 'uA'" "set offsets 0, 0, 0, 0" "set yrange \[0:150\]"
lappend lines "plot '$raw' using (\$1*1e6):(\$[column $raw ifmax]*1e6) with lines title 'largest fuse current'"
lappend lines "unset multiplot" "set autoscale y"

lappend lines "set output '[file join $output chip_thin_oxide.png]'"
lappend lines "set title 'Largest thin-oxide node voltage (VDD and every S node)'"
lappend lines "set xlabel 'time (us)'" "set ylabel 'V'"
lappend lines "plot '$raw' using (\$1*1e6):[column $raw thin] with lines title 'thin max'"

set script [file join $output plots.gp]
set channel [open $script w]
puts $channel [join $lines "\n"]
close $channel
puts "plot_chip: plotting into $output"
foreach name {chip_sequence.png chip_thin_oxide.png} {
    file delete -force [file join $output $name]
}
if {[catch {exec gnuplot $script 2>@1} message]} {
    fail "gnuplot failed on $script: $message"
}
if {$message ne ""} {
    puts $message
}
foreach name {chip_sequence.png chip_thin_oxide.png} {
    set png [file join $output $name]
    if {![file isfile $png] || [file size $png] == 0} {
        fail "gnuplot wrote no $png"
    }
}
puts "plot_chip: wrote [file join $output chip_sequence.png] and [file join $output chip_thin_oxide.png]"
