# hf_ctrl routed checks at one corner

set corner  $::env(HF_CORNER)
set results $::env(HF_RESULTS)
set reports $::env(HF_REPORTS)

# Load the routed design and one corner's cells
read_db [file join $results 6_final.odb]
read_liberty $::env(HF_LIBERTY)
read_sdc $::env(HF_SDC)
set_propagated_clock [all_clocks]
read_spef [file join $results 6_final.spef]

# Derate every cell and net by 5%
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# Write the worst setup and hold paths
foreach {check delay} {setup max hold min} {
    set path [file join $reports hf_ctrl_${corner}_${check}.rpt]
    set channel [open $path w]
    puts $channel "hf_ctrl $check at $corner, derate 0.95 early and 1.05 late"
    close $channel
    report_checks -path_delay $delay -format full_clock_expanded -digits 4 >> $path
    report_worst_slack -$delay -digits 4 >> $path
    puts "wrote $path"
}

# Write the earliest clock-to-output of every output, which sets d_cosim's delay
# extend leaves the falling edge, so its arrival includes the 50 ns of the high phase.
set path [file join $reports hf_ctrl_${corner}_outputs.rpt]
set channel [open $path w]
puts $channel "hf_ctrl clock to output at $corner, derate 0.95 early and 1.05 late"
close $channel
report_checks -path_delay min -to [all_outputs] -group_path_count 64 -format end -digits 4 >> $path
puts "wrote $path"

# Count antenna violations and unrouted nets
if {$corner eq "slow"} {
    set antenna_nets [check_antennas -report_file [file join $reports hf_ctrl_antenna.rpt]]
    set unrouted 0
    foreach net [[ord::get_db_block] getNets] {
        if {[$net isSpecial] || [$net getSigType] in {POWER GROUND}} {
            continue
        }
        set pins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
        if {$pins > 1 && [$net getWire] eq "NULL"} {
            incr unrouted
        }
    }
    set path [file join $reports hf_ctrl_route_check.rpt]
    set channel [open $path w]
    puts $channel "hf_ctrl routed checks"
    puts $channel "antenna_nets $antenna_nets"
    puts $channel "unrouted_nets $unrouted"
    close $channel
    puts "wrote $path"
}
