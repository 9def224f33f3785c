#!/usr/bin/env tclsh
# hf_ctrl logic testbenches

set here [file dirname [file normalize [info script]]]
set root [file normalize [file join $here .. ..]]
set work [file join $root build tests rtl]
file mkdir $work

# Compile one testbench with the controller, run it and echo each check
# Each bench ends with its own count, which is printed with its name.
proc run_bench {name} {
    global here root work
    set image [file join $work $name.vvp]
    puts "compiling hf_ctrl and $name"
    if {[catch {exec iverilog -g2012 -Wall -I $here -o $image \
            [file join $root rtl hf_ctrl.sv] [file join $here $name.sv] 2>@1} message]} {
        puts $message
        return {0 1}
    }
    puts "running $name"
    set counts {}
    set channel [open "|vvp -n $image 2>@1" r]
    while {[gets $channel line] >= 0} {
        if {[regexp {^(\d+) passed, (\d+) failed$} $line -> p f]} {
            set counts [list $p $f]
            puts "$name: $line"
        } else {
            puts $line
        }
    }
    if {[catch {close $channel} message]} {
        puts $message
    }

    # Treat a run without a summary as a failure
    if {![llength $counts]} {
        puts "$name gave no count"
        return {0 1}
    }
    return $counts
}

set passed 0
set failed 0
foreach bench {tb_hf_ctrl tb_hf_ctrl64} {
    lassign [run_bench $bench] p f
    incr passed $p
    incr failed $f
}
puts "$passed passed, $failed failed"
exit [expr {$failed == 0 ? 0 : 1}]
