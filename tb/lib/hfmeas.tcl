# hayfuse measurements

namespace eval hfmeas {}

# Read a whole text file
proc hfmeas::read_text {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "hfmeas: no file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Read an ngspice wrdata file written with wr_singlescale and wr_vecnames
proc hfmeas::read_wrdata {path} {
    if {![file readable $path]} {
        error "hfmeas: no data file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set lines [split [string trim $text] "\n"]
    if {[llength $lines] < 2} {
        error "hfmeas: $path holds no data rows"
    }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[llength $names] < 2 || [string is double -strict [lindex $names 0]]} {
        error "hfmeas: $path has no header line of vector names"
    }
    set count [llength $names]
    foreach name $names {
        set columns($name) {}
    }

    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $count} {
            error "hfmeas: $path line $number has [llength $fields] fields, not $count"
        }
        foreach name $names value $fields {
            if {![string is double -strict $value]} {
                error "hfmeas: $path line $number: '$value' is not a number"
            }
            lappend columns($name) $value
        }
    }

    set result [dict create]
    foreach name $names {
        dict set result $name $columns($name)
    }
    return $result
}

# Check that a vector pair is usable
proc hfmeas::check_pair {xs ys what} {
    if {[llength $xs] < 2 || [llength $xs] != [llength $ys]} {
        error "hfmeas: $what needs two equal vectors of two or more points"
    }
    foreach value [concat $xs $ys] {
        if {![string is double -strict $value]} {
            error "hfmeas: $what: '$value' is not a number"
        }
    }
    set previous [lindex $xs 0]
    foreach x [lrange $xs 1 end] {
        if {$x < $previous} {
            error "hfmeas: $what: the scale is not increasing"
        }
        set previous $x
    }
}

# Find the first crossing of a level in one direction (rise or fall)
proc hfmeas::crossing {xs ys level direction} {
    hfmeas::check_pair $xs $ys crossing
    if {$direction ni {rise fall}} {
        error "hfmeas: direction must be rise or fall, not '$direction'"
    }
    set sign [expr {$direction eq "rise" ? 1.0 : -1.0}]
    for {set i 1} {$i < [llength $xs]} {incr i} {
        set y0 [expr {$sign * ([lindex $ys [expr {$i - 1}]] - $level)}]
        set y1 [expr {$sign * ([lindex $ys $i] - $level)}]
        if {$y0 < 0.0 && $y1 >= 0.0} {
            set x0 [lindex $xs [expr {$i - 1}]]
            set x1 [lindex $xs $i]
            return [expr {$x0 + ($x1 - $x0) * (-$y0) / ($y1 - $y0)}]
        }
    }
    error "hfmeas: no $direction through $level"
}

# Find the bench resistance at which the sense output rises through its level
proc hfmeas::threshold {rs vs level} {
    hfmeas::check_pair $rs $vs threshold
    if {[lindex $vs 0] >= $level} {
        error "hfmeas: output already high at the lowest resistance (inverted or stuck comparison)"
    }
    if {[lindex $vs end] < $level} {
        error "hfmeas: output never rises through $level (inverted or stuck comparison)"
    }
    return [hfmeas::crossing $rs $vs $level rise]
}

# Return the largest magnitude of a list
proc hfmeas::worst {values} {
    if {[llength $values] == 0} {
        error "hfmeas: worst of an empty list"
    }
    set largest -1.0
    foreach value $values {
        if {![string is double -strict $value]} {
            error "hfmeas: worst: '$value' is not a number"
        }
        set largest [expr {max($largest, abs($value))}]
    }
    return $largest
}

# Interpolate a waveform at one time
proc hfmeas::sample {ts ys t} {
    hfmeas::check_pair $ts $ys sample
    # Allow 1 fs for the rounding of times given in ns
    set slack 1e-15
    if {$t < [lindex $ts 0] - $slack || $t > [lindex $ts end] + $slack} {
        error "hfmeas: time $t lies outside the waveform"
    }
    set t [expr {min(max($t, [lindex $ts 0]), [lindex $ts end])}]
    for {set i 1} {$i < [llength $ts]} {incr i} {
        set t1 [lindex $ts $i]
        if {$t1 >= $t} {
            set t0 [lindex $ts [expr {$i - 1}]]
            set y0 [lindex $ys [expr {$i - 1}]]
            set y1 [lindex $ys $i]
            if {$t1 == $t0} {
                return $y1
            }
            return [expr {$y0 + ($y1 - $y0) * ($t - $t0) / ($t1 - $t0)}]
        }
    }
    return [lindex $ys end]
}

# Convert a voltage to a bit, refusing the middle third of the supply
proc hfmeas::bit {voltage vdd} {
    if {$voltage > 0.7 * $vdd} {
        return 1
    }
    if {$voltage < 0.3 * $vdd} {
        return 0
    }
    return x
}

# Count the bits that equal the expected ones
proc hfmeas::bits_ok {expected actual} {
    if {[llength $expected] != [llength $actual]} {
        error "hfmeas: [llength $expected] expected bits against [llength $actual] read"
    }
    set count 0
    foreach want $expected got $actual {
        if {$want ni {0 1}} {
            error "hfmeas: expected bit '$want' is not 0 or 1"
        }
        if {$got eq $want} {
            incr count
        }
    }
    return $count
}

# Find the largest magnitude of a waveform inside a window
proc hfmeas::peak {ts ys t0 t1} {
    hfmeas::check_pair $ts $ys peak
    if {$t1 <= $t0} {
        error "hfmeas: peak window ends before it starts"
    }
    set largest [expr {max(abs([hfmeas::sample $ts $ys $t0]), abs([hfmeas::sample $ts $ys $t1]))}]
    foreach t $ts y $ys {
        if {$t > $t0 && $t < $t1} {
            set largest [expr {max($largest, abs($y))}]
        }
    }
    return $largest
}

# Average a current from its running charge over a window
proc hfmeas::average {ts charges t0 t1} {
    hfmeas::check_pair $ts $charges average
    if {$t1 <= $t0} {
        error "hfmeas: average window ends before it starts"
    }
    set q0 [hfmeas::sample $ts $charges $t0]
    set q1 [hfmeas::sample $ts $charges $t1]
    return [expr {($q1 - $q0) / ($t1 - $t0)}]
}

# Return the first line of an ngspice log that voids its run, or an empty string
proc hfmeas::log_failure {text} {
    foreach line [split $text "\n"] {
        # d_cosim reports an image that failed to load only as a warning
        if {[regexp {mismatched XSPICE/co-simulator} $line]} {
            return [string trim $line]
        }
        if {[regexp -nocase {^\s*(warning|note)\M} $line]} {
            continue
        }
        if {[regexp -nocase {\merror\M|aborted|singular matrix|timestep too small|no convergence|\mfailed\M|fatal|unable to open} $line]} {
            return [string trim $line]
        }
    }
    return ""
}

# Return the first voiding line of an ngspice log file; a missing log voids the run too
proc hfmeas::log_file_failure {path} {
    if {![file readable $path]} {
        return "no log at $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return [hfmeas::log_failure $text]
}

# Return which hf_core a run's netlist holds, extracted or schematic
# The extracted core names its devices X0, X1 and so on, where the schematic has named instances.
proc hfmeas::core_view {path} {
    set lines [split [read_text $path] "\n"]
    set definitions 0
    set inside 0
    set numbered 0
    set named 0
    foreach line $lines {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {[lindex $words 0] eq ".subckt" && [lindex $words 1] eq "hf_core"} {
            incr definitions
            set inside 1
        } elseif {$inside && [lindex $words 0] eq ".ends"} {
            set inside 0
        } elseif {$inside && [regexp {^x} [lindex $words 0]]} {
            if {[regexp {^x[0-9]+$} [lindex $words 0]]} {
                incr numbered
            } else {
                incr named
            }
        }
    }
    if {$definitions != 1} {
        error "$path defines hf_core $definitions times"
    }
    if {$numbered > 0 && $named == 0} {
        return extracted
    }
    if {$named > 0 && $numbered == 0} {
        return schematic
    }
    error "hf_core in $path mixes numbered and named devices"
}
