#!/usr/bin/env tclsh
# hf_ctrl logic testbench

set here [file dirname [file normalize [info script]]]
set root [file normalize [file join $here .. ..]]
set work [file join $root build tests rtl]
file mkdir $work

# Compile the controller and its testbench
set image [file join $work tb_hf_ctrl.vvp]
puts "compiling hf_ctrl and tb_hf_ctrl"
if {[catch {exec iverilog -g2012 -Wall -I $here -o $image \
        [file join $root rtl hf_ctrl.sv] [file join $here tb_hf_ctrl.sv] 2>@1} message]} {
    puts $message
    puts "0 passed, 1 failed"
    exit 1
}

# Run it and echo each check
puts "running tb_hf_ctrl"
set passed -1
set failed -1
set channel [open "|vvp -n $image 2>@1" r]
while {[gets $channel line] >= 0} {
    puts $line
    if {[regexp {^(\d+) passed, (\d+) failed$} $line -> p f]} {
        set passed $p
        set failed $f
    }
}
if {[catch {close $channel} message]} {
    puts $message
}

# Treat a run without a summary as a failure
if {$passed < 0} {
    puts "0 passed, 1 failed"
    exit 1
}
exit [expr {$failed == 0 ? 0 : 1}]
