# Controller testbench in Icarus

set rtl_output ""
set rtl_status [catch {exec tclsh [file join $root rtl tb run.tcl] 2>@1} rtl_output]
foreach line [split $rtl_output "\n"] {
    puts "  | $line"
}
if {[regexp -line {^(\d+) passed, (\d+) failed$} [lindex [split [string trim $rtl_output] "\n"] end] -> rtl_passed rtl_failed]} {
    incr passed $rtl_passed
    incr failed $rtl_failed
    if {$rtl_failed > 0} {
        lappend misses "controller testbench ($rtl_failed)"
    }
} else {
    incr failed
    lappend misses "controller testbench gave no count"
    puts "FAIL controller testbench: no closing count (status $rtl_status)"
}
