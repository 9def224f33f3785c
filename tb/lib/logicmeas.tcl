# Flow and logic bench readers

source [file join [file dirname [file normalize [info script]]] hfmeas.tcl]

namespace eval logicmeas {}

# Count the violations in the detailed router's DRC report
# An empty report means a clean route, so the router's log must confirm the count.
proc logicmeas::route_drc_count {path} {
    set violations 0
    set boxes 0
    foreach line [split [hfmeas::read_text $path] "\n"] {
        set line [string trim $line]
        if {$line eq ""} {
            continue
        } elseif {[string match "violation type:*" $line]} {
            incr violations
        } elseif {[regexp {^bbox = \(.*\) - \(.*\) on Layer \S+$} $line]} {
            incr boxes
        } elseif {[regexp {^(srcs|congestion information):} $line]} {
            continue
        } else {
            error "unreadable line in $path: $line"
        }
    }
    if {$boxes != $violations} {
        error "$path has $violations violations but $boxes boxes"
    }
    return $violations
}

# Take the final violation count from the detailed router's log
proc logicmeas::route_log_violations {path} {
    set count ""
    foreach line [split [hfmeas::read_text $path] "\n"] {
        if {[regexp {DRT-0199\]\s+Number of violations = (\S+?)\.?$} $line -> value]} {
            if {![string is integer -strict $value] || $value < 0} {
                error "unreadable violation count in $path: $line"
            }
            set count $value
        }
    }
    if {$count eq ""} {
        error "no violation count in $path"
    }
    if {![regexp -line {DRT-0198\] Complete detail routing\.} [hfmeas::read_text $path]]} {
        error "detailed routing did not complete in $path"
    }
    return $count
}

# Read antenna and unrouted-net counts from the routed check report
proc logicmeas::route_checks {path} {
    set lines [split [string trim [hfmeas::read_text $path]] "\n"]
    if {[lindex $lines 0] ne "hf_ctrl routed checks"} {
        error "$path is not a routed check report"
    }
    set counts [dict create]
    foreach line [lrange $lines 1 end] {
        if {![regexp {^(antenna_nets|unrouted_nets) (\d+)$} [string trim $line] -> key value]} {
            error "unreadable line in $path: $line"
        }
        if {[dict exists $counts $key]} {
            error "$key twice in $path"
        }
        dict set counts $key $value
    }
    foreach key {antenna_nets unrouted_nets} {
        if {![dict exists $counts $key]} {
            error "no $key in $path"
        }
    }
    return $counts
}

# Read the worst slack of one check at one corner
# The report starts with its own check, corner and derate, lists the worst path of every
# path group, and ends with OpenSTA's worst slack, which must be the least path slack.
proc logicmeas::timing_slack {path corner check} {
    set delay [dict get {setup max hold min} $check]
    set text [hfmeas::read_text $path]
    set lines [split $text "\n"]
    set title "hf_ctrl $check at $corner, derate 0.95 early and 1.05 late"
    if {[lindex $lines 0] ne $title} {
        error "$path does not start with '$title'"
    }

    set path_slacks {}
    set worst {}
    foreach line $lines {
        if {[regexp {^Path Type: (\S+)} $line -> type] && $type ne $delay} {
            error "$path holds a $type path in a $check report"
        }
        if {[regexp {slack \((MET|VIOLATED)\)} $line -> verdict]} {
            if {![regexp {^\s*(-?[0-9.]+)\s+slack \((MET|VIOLATED)\)\s*$} $line -> value]
                    || ![string is double -strict $value]} {
                error "unreadable slack in $path: $line"
            }
            if {($verdict eq "MET") != ($value >= 0)} {
                error "slack $value marked $verdict in $path"
            }
            lappend path_slacks $value
        }
        if {[string match "worst slack*" $line]} {
            if {![regexp {^worst slack (max|min) (\S+)$} [string trim $line] -> kind value]
                    || ![string is double -strict $value]} {
                error "unreadable worst slack in $path: $line"
            }
            if {$kind ne $delay} {
                error "worst slack $kind in a $check report $path"
            }
            lappend worst $value
        }
    }
    if {[llength $worst] != 1} {
        error "$path has [llength $worst] worst slack lines"
    }
    if {![llength $path_slacks]} {
        error "$path has no timed path"
    }
    set least [tcl::mathfunc::min {*}$path_slacks]
    if {abs($least - [lindex $worst 0]) > 1e-3} {
        error "$path: worst slack [lindex $worst 0] but least path slack $least"
    }
    return [lindex $worst 0]
}

# Take the worse of setup and hold at one corner
proc logicmeas::corner_slack {reports corner} {
    set setup [timing_slack [file join $reports hf_ctrl_${corner}_setup.rpt] $corner setup]
    set hold [timing_slack [file join $reports hf_ctrl_${corner}_hold.rpt] $corner hold]
    return [expr {min($setup, $hold)}]
}

# Sum the router's violations, antenna violations and unrouted nets
proc logicmeas::flow_violations {reports logs} {
    set drc [route_drc_count [file join $reports 5_route_drc.rpt]]
    set logged [route_log_violations [file join $logs 5_2_route.log]]
    if {$drc != $logged} {
        error "DRC report has $drc violations, the router's log $logged"
    }
    set checks [route_checks [file join $reports hf_ctrl_route_check.rpt]]
    return [expr {$drc + [dict get $checks antenna_nets] + [dict get $checks unrouted_nets]}]
}

# Read the closing counts of the logic testbench
# Every failing check prints one FAIL line, so their number must match the count.
proc logicmeas::logic_summary {text} {
    set summary {}
    set fail_lines 0
    foreach line [split $text "\n"] {
        if {[string match "FAIL *" $line]} {
            incr fail_lines
        }
        if {[regexp {^logic: (\d+) checks, (\d+) failures$} $line -> checks failures]} {
            lappend summary $checks $failures
        }
    }
    if {[llength $summary] != 2} {
        error "the logic testbench gave [expr {[llength $summary] / 2}] closing counts"
    }
    lassign $summary checks failures
    if {$fail_lines != $failures} {
        error "the logic testbench counts $failures failures but printed $fail_lines"
    }
    if {$checks < $failures} {
        error "the logic testbench counts more failures than checks"
    }
    return [dict create checks $checks failures $failures]
}

# Read the unknown output bits that the reset test counted
proc logicmeas::reset_summary {text} {
    set summary {}
    set listed 0
    foreach line [split $text "\n"] {
        if {[regexp {^FAIL reset_unknown: (\d+) unknown output bits} $line -> bits]} {
            incr listed $bits
        } elseif {[string match "FAIL *" $line]} {
            error "unexpected failure in the reset test: $line"
        }
        if {[regexp {^reset: (\d+) unknown output bits in (\d+) samples$} $line -> bits samples]} {
            lappend summary $bits $samples
        }
    }
    if {[llength $summary] != 2} {
        error "the reset test gave [expr {[llength $summary] / 2}] closing counts"
    }
    lassign $summary bits samples
    if {$samples == 0} {
        error "the reset test took no sample"
    }
    if {$bits != $listed} {
        error "the reset test counts $bits unknown bits but listed $listed"
    }
    return $bits
}
