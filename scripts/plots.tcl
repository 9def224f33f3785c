#!/usr/bin/env tclsh
# Datasheet plots

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tb lib hfmeas.tcl]

set corners {typ slow fast sf fs}
set largest_png 100000

proc usage {} {
    puts stderr "usage: plots.tcl ?-core RUN? ?-chip RUN? ?-program RUN? ?-model FOLDER? ?-read-edge NS? -out FOLDER"
    exit 2
}

proc fail {text} {
    puts stderr "plots: $text"
    exit 1
}

# Parse the command line
set output ""
# The core testbench's second read at the replica's code starts at its fourth edge
set read_edge 350
array set run {}
if {[llength $argv] % 2} {
    usage
}
foreach {option value} $argv {
    switch -- $option {
        -core - -chip - -program - -model {
            set run([string range $option 1 end]) $value
        }
        -read-edge {
            if {![string is double -strict $value]} {
                fail "-read-edge needs a time in ns, not '$value'"
            }
            set read_edge $value
        }
        -out {
            set output $value
        }
        default {
            usage
        }
    }
}
if {$output eq "" || [array size run] == 0} {
    usage
}
if {![file isdirectory $output]} {
    fail "no output folder $output"
}
foreach name [array names run] {
    if {![file isdirectory $run($name)]} {
        fail "no $name run folder $run($name)"
    }
}

# Load a wrdata file and check its vectors and the time span that a plot needs
proc load_run {path names from to} {
    if {![file isfile $path]} {
        fail "no data file $path"
    }
    if {[catch {hfmeas::read_wrdata $path} data]} {
        fail $data
    }
    set have [dict keys $data]
    foreach name $names {
        if {$name ni $have} {
            fail "$path holds no vector $name"
        }
    }
    set time [dict get $data time]
    if {[lindex $time 0] > $from || [lindex $time end] < $to} {
        fail [format "%s covers %.1f to %.1f ns, not %.1f to %.1f ns" $path \
            [expr {[lindex $time 0] * 1e9}] [expr {[lindex $time end] * 1e9}] \
            [expr {$from * 1e9}] [expr {$to * 1e9}]]
    }
    return $data
}

# Return gnuplot's column number of a vector
proc column {data name} {
    return [expr {[lsearch -exact [dict keys $data] $name] + 1}]
}

# Run gnuplot on a script and check the picture it writes
proc plot {png lines} {
    global largest_png
    file delete -force $png
    if {[catch {exec gnuplot << [join $lines "\n"] 2>@1} message]} {
        fail "gnuplot failed on $png: $message"
    }
    if {![file isfile $png] || [file size $png] == 0} {
        fail "gnuplot wrote no $png"
    }
    if {[file size $png] > $largest_png} {
        fail "$png is [file size $png] bytes, over $largest_png"
    }
    puts "plots: wrote $png ([expr {[file size $png] / 1024}] kB)"
}

# Start a gnuplot script for one picture
proc head {png} {
    return [list "set terminal pngcairo noenhanced size 760,560 font ',9' linewidth 1.2" \
        "set output '$png'" "set datafile columnheaders" "set grid" "set key outside right top" "set lmargin 10" "set rmargin 22"]
}

set plans {}

# Check the read cycle: one period of the core testbench at the replica's code
if {[info exists run(core)]} {
    set path [file join $run(core) tran fuse.dat]
    set from [expr {($read_edge - 5) * 1e-9}]
    set to [expr {($read_edge + 105) * 1e-9}]
    set data [load_run $path {ifuse v(clk) v(pre) v(rwl0) v(bl0) v(s0)} $from $to]
    set png [file join $output hf_read_cycle.png]
    set x "((\$1*1e9)-$read_edge)"
    set lines [head $png]
    lappend lines "set multiplot layout 3,1 title 'Read cycle of an intact fuse, column 0, core testbench'" \
        "set xrange \[-5:105\]" "unset xlabel" "set ylabel 'V'"
    lappend lines "plot '$path' using $x:[column $data v(clk)] with lines title 'clk', \
        '' using $x:[column $data v(pre)] with lines title 'PRE', \
        '' using $x:[column $data v(rwl0)] with lines title 'RWL0'"
    lappend lines "set ylabel 'mV'"
    lappend lines "plot '$path' using $x:(\$[column $data v(bl0)]*1e3) with lines title 'BL0', \
        '' using $x:(\$[column $data v(s0)]*1e3) with lines title 'S0'"
    lappend lines "set ylabel 'uA'" "set xlabel 'time from the rising clock edge (ns)'"
    lappend lines "plot '$path' using $x:(\$[column $data ifuse]*1e6) with lines title 'fuse current'"
    lappend lines "unset multiplot"
    lappend plans $png $lines
}

# Check the calibration: the six trial codes and the replica's decisions in a chip run
if {[info exists run(chip)]} {
    set path [file join $run(chip) chip_logic.dat]
    set names {v(clk) v(rst_n) v(ready) v(q_rep)}
    for {set bit 0} {$bit < 6} {incr bit} {
        lappend names v(cb$bit) v(code$bit)
    }
    set data [load_run $path $names 0 0]
    set time [dict get $data time]
    set half [expr {[tcl::mathfunc::max {*}[dict get $data v(clk)]] / 2.0}]
    foreach {name edge} {v(rst_n) release v(ready) done} {
        if {[catch {hfmeas::crossing $time [dict get $data $name] $half rise} $edge]} {
            fail "$path: $name never rises, so the run holds no calibration"
        }
    }
    set from [expr {$release * 1e9 - 50}]
    set to [expr {$done * 1e9 + 60}]
    if {[lindex $time end] * 1e9 < $to} {
        fail "$path ends before the cycle after ready"
    }
    set trial {}
    set final {}
    for {set bit 0} {$bit < 6} {incr bit} {
        lappend trial "(\$[column $data v(cb$bit)] > $half ? [expr {1 << $bit}] : 0)"
        lappend final "(\$[column $data v(code$bit)] > $half ? [expr {1 << $bit}] : 0)"
    }
    set png [file join $output hf_calibration.png]
    set lines [head $png]
    lappend lines "set multiplot layout 2,1 title 'Calibration after reset, chip testbench'" \
        "set xrange \[$from:$to\]" "unset xlabel" "set ylabel 'code'" "set yrange \[0:64\]" "set ytics 8"
    lappend lines "plot '$path' using (\$1*1e9):([join $trial +]) with steps linewidth 2 title 'code bus cb', \
        '' using (\$1*1e9):([join $final +]) with steps dashtype 2 title 'code\[5:0\]'"
    lappend lines "set ylabel 'V, traces offset by 1.5 V each'" "set autoscale y" "set ytics autofreq" "set xlabel 'time (ns)'"
    lappend lines "plot '$path' using (\$1*1e9):(\$[column $data v(clk)]) with lines title 'clk', \
        '' using (\$1*1e9):(\$[column $data v(q_rep)]+1.5) with lines title 'Q_REP, +1.5 V', \
        '' using (\$1*1e9):(\$[column $data v(ready)]+3) with lines title 'ready, +3 V', \
        '' using (\$1*1e9):(\$[column $data v(rst_n)]+4.5) with lines title 'rst_n, +4.5 V'"
    lappend lines "unset multiplot"
    lappend plans $png $lines
}

# Check the program pulse into cell (15, 7)
if {[info exists run(program)]} {
    set path [file join $run(program) program.dat]
    set data [load_run $path {ifuse v(bl7) v(xarr.bl7_15) v(xarr.fn15_7) v(wwl15) v(psel_b7)} 0 0]
    set png [file join $output hf_program.png]
    set lines [head $png]
    lappend lines "set multiplot layout 3,1 title 'Program pulse into cell (15, 7), program testbench'" \
        "unset xlabel" "set ylabel 'mA'"
    lappend lines "plot '$path' using (\$1*1e9):(\$[column $data ifuse]*1e3) with lines title 'fuse current'"
    lappend lines "set ylabel 'V'"
    lappend lines "plot '$path' using (\$1*1e9):[column $data v(wwl15)] with lines title 'WWL15', \
        '' using (\$1*1e9):[column $data v(psel_b7)] with lines title 'PSEL_B7'"
    lappend lines "set xlabel 'time (ns)'"
    lappend lines "plot '$path' using (\$1*1e9):[column $data v(bl7)] with lines title 'BL7 at the switch', \
        '' using (\$1*1e9):[column $data v(xarr.bl7_15)] with lines title 'BL7 at the cell', \
        '' using (\$1*1e9):[column $data v(xarr.fn15_7)] with lines title 'FN of the cell'"
    lappend lines "unset multiplot"
    lappend plans $png $lines
}

# Check the threshold against code at the five corners from the model testbench tables
if {[info exists run(model)]} {
    source [file join $root tb lib model_lib.tcl]
    set png [file join $output hf_threshold_code.png]
    set lines [concat [head $png] [list "set datafile nocolumnheaders"]]
    set plots {}
    set colour 1
    foreach corner $corners {
        # Take the corner's own table, not the one at the far end of the range
        set path [file join $run(model) $corner hf_model_$corner.tbl]
        if {![file readable $path]} {
            fail "$path is missing"
        }
        if {[catch {
            set table [hfmodel::read_table $path]
            set points {}
            for {set code 1} {$code < 64} {incr code} {
                lappend points "$code [expr {[hfmodel::table_threshold $table $code] / 1e3}]"
            }
        } message]} {
            fail $message
        }
        lappend lines "\$$corner << EOD" {*}$points "EOD"
        lappend plots "\$$corner using 1:2 with lines linecolor $colour title '$corner'" \
            "[expr {[dict get $table r_ref] / 1e3}] with lines dashtype 2 linecolor $colour title 'R_ref, $corner'"
        incr colour
    }
    lappend lines "set title 'Normal-read threshold against code, real-number model tables'" \
        "set xlabel 'code'" "set ylabel 'kOhm'" "set logscale y" "set yrange \[2:200\]" "set xrange \[0:64\]" "set xtics 8"
    lappend lines "plot [join $plots {, }]"
    lappend plans $png $lines
}

# Draw every plot once all inputs have passed their checks
foreach {png lines} $plans {
    plot $png $lines
}
