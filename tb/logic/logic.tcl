#!/usr/bin/env tclsh
# hf_ctrl logic testbench and reset test

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root tb lib logicmeas.tcl]

# Take the row count, 16 for hayfuse or 64 for hayfuse64
set rows 16
if {[llength $argv] == 2 && [lindex $argv 0] eq "-rows"} {
    set rows [lindex $argv 1]
} elseif {[llength $argv] != 0} {
    puts stderr "usage: logic.tcl ?-rows 16|64?"
    exit 1
}
if {$rows ni {16 64}} {
    puts stderr "logic: -rows must be 16 or 64, not $rows"
    exit 1
}
set folder [expr {$rows == 16 ? "logic" : "logic$rows"}]

# Run in the sign-off folder when there is one
if {[info exists ::env(SIGNOFF_DIR)]} {
    set work [file join [file normalize $::env(SIGNOFF_DIR)] $folder]
} else {
    set work [file join $root build $folder run]
}
file mkdir $work
set table [file join $root tests cases hf_model_typ.tbl]

# Compile one testbench with Icarus and run it
proc simulate {name sources arguments} {
    global work root rows
    set image [file join $work $name.vvp]
    puts "logic: compiling $name"
    set options [list -g2012 -Wall -I [file join $root rtl tb]]
    if {$rows != 16} {
        lappend options -P$name.ROWS=$rows
    }
    if {[catch {exec iverilog {*}$options -o $image {*}$sources 2>@1} message]} {
        puts stderr "logic: $name does not compile\n$message"
        exit 1
    }
    puts "logic: running $name"
    if {[catch {exec vvp -n $image {*}$arguments 2>@1} output]} {
        puts $output
        puts stderr "logic: $name stopped"
        exit 1
    }
    set channel [open [file join $work $name.log] w]
    puts $channel $output
    close $channel
    puts $output
    return $output
}

set logic_output [simulate tb_logic [list [file join $root rtl hf_ctrl.sv] \
    [file join $root rtl hf_model.sv] [file join $root rtl tb tb_logic.sv]] [list +table=$table]]
set reset_output [simulate tb_reset [list [file join $root rtl hf_ctrl.sv] \
    [file join $root rtl tb tb_reset.sv]] {}]

# Read the counts
if {[catch {
    set counts [logicmeas::logic_summary $logic_output]
    set unknowns [logicmeas::reset_summary $reset_output]
} message]} {
    puts stderr "logic: $message"
    exit 1
}

puts "failures = [dict get $counts failures]"
puts "checks = [dict get $counts checks]"
puts "reset_unknowns = $unknowns"
