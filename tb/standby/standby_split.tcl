#!/usr/bin/env tclsh
# Standby current by block and supply

source [file join [file dirname [file dirname [file normalize [info script]]]] lib dcthresh.tcl]

namespace eval standby {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]

    # Idle transient, in ns: four clock cycles after the supply ramp, then the clock stops
    variable first_edge 250
    variable period 100
    variable cycles 4
    variable stop 2000
    variable window 10

    # Ports that each block holds in standby. Every other signal port of a block run alone
    # is fed from a source at its level in the idle transient.
    variable outputs {
        hf_phase {DLY_IN PRE SRST SAEN_B PU_B* WWL_IN* RWL_IN* RWLREP_IN RDEN_IN PSEL_IN*}
        hf_dly {T1 T2}
        hf_rowdrv {WWL[0-9]* RWL[0-9]* RWL_REP RDEN PSEL_B*}
        hf_ls {OUT}
        hf_lsb {OUTB}
        hf_slew {B}
        hf_array {}
        hf_core {S_REP S0 Q_REP DOUT0}
        hf_pre {BL}
        hf_psw {}
        hf_colio {BL DOUT}
        sg13g2_* {X Y Q Q_N}
    }

    # Levels that are split into their own blocks; -expand adds more
    variable expand {hf_rowdrv}

    # Supply nets of hf_top, each with the rail it belongs to
    variable supplies {VDD vdd VPP vpp VPPR vpp}

    # Leaf cells outside sign-off, as tb/blocks/run.tcl takes them
    variable leaves {hf_fuse hf_ref hf_cellfet hf_pre hf_rsw hf_pullup hf_sense hf_psw hf_ls hf_lsb hf_dly hf_slew}

    # A state that moves by more than this from the transient's fails the block's run
    variable state_tolerance 0.1

    # A port further than this from every rail is reported as intermediate
    variable level_tolerance 0.1

    # The sum of the blocks must meet the transient's supply current within this share or current
    variable sum_tolerance 0.01
    variable sum_tolerance_a 1e-9
}

# Read a SPICE file into logical lines, with continuations joined and comments dropped
proc standby::logical_lines {path} {
    set lines {}
    foreach line [split [hfmeas::read_text $path] "\n"] {
        set line [string trim [regsub {\$.*$} $line ""]]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {[llength $lines] == 0} {
                error "standby: $path begins with a continuation line"
            }
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# Return the ports and instances of one subcircuit in a file
proc standby::subckt {path name} {
    set ports ""
    set instances {}
    set elements {}
    set inside 0
    foreach line [logical_lines $path] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [string equal -nocase [lindex $words 1] $name]} {
            set ports {}
            foreach word [lrange $words 2 end] {
                if {[string first = $word] < 0} {
                    lappend ports $word
                }
            }
            set inside 1
        } elseif {$inside && $first eq ".ends"} {
            set inside 0
        } elseif {$inside && [string index $first 0] eq "x"} {
            set nets {}
            set cell ""
            foreach word [lrange $words 1 end] {
                if {[string first = $word] >= 0} {
                    break
                }
                if {$cell ne ""} {
                    lappend nets $cell
                }
                set cell $word
            }
            lappend instances [list [lindex $words 0] $nets $cell]
        } elseif {$inside} {
            lappend elements $words
        }
    }
    if {$ports eq ""} {
        error "standby: $path defines no $name"
    }
    return [dict create ports $ports instances $instances elements $elements]
}

# Read the last point of every vector in an ngspice ASCII raw file
proc standby::read_raw {path} {
    set lines [split [hfmeas::read_text $path] "\n"]
    set count ""
    set points ""
    set names {}
    set values {}
    set section header
    set number 0
    foreach line $lines {
        incr number
        if {$section eq "header"} {
            if {[regexp {^No\. Variables:\s*(\d+)} $line -> count]} {
                continue
            }
            if {[regexp {^No\. Points:\s*(\d+)} $line -> points]} {
                continue
            }
            if {[string match "Variables:*" $line]} {
                set section variables
            }
            continue
        }
        if {$section eq "variables"} {
            if {[string match "Values:*" $line]} {
                set section values
                continue
            }
            set fields [regexp -all -inline {\S+} $line]
            if {[llength $fields] < 3 || ![string is integer -strict [lindex $fields 0]]} {
                error "standby: $path line $number is not a variable"
            }
            lappend names [string tolower [lindex $fields 1]]
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        set value [lindex $fields end]
        if {![string is double -strict $value]} {
            error "standby: $path line $number: '$value' is not a number"
        }
        lappend values $value
    }
    if {$count eq "" || $points eq "" || $count != [llength $names] || $count == 0} {
        error "standby: $path has no complete list of variables"
    }
    if {$points < 1 || [llength $values] != $count * $points} {
        error "standby: $path holds [llength $values] values, not $points points of $count"
    }
    set last [lrange $values end-[expr {$count - 1}] end]
    set result [dict create]
    foreach name $names value $last {
        if {[regexp {^v\((.*)\)$} $name -> node]} {
            set name $node
        }
        dict set result $name $value
    }
    return $result
}

# Read the "name = value" lines of an ngspice log into a dict
proc standby::read_printed {text} {
    set result [dict create]
    foreach line [split $text "\n"] {
        if {[regexp {^\s*(\S+)\s+=\s+(\S+)\s*$} $line -> name value]} {
            set name [string tolower $name]
            if {![string is double -strict $value]} {
                error "standby: $name is printed as '$value'"
            }
            dict set result $name $value
        }
    }
    return $result
}

# Return one printed value, refusing a missing one
proc standby::printed {values name} {
    set name [string tolower $name]
    if {![dict exists $values $name]} {
        error "standby: no value printed for $name"
    }
    return [dict get $values $name]
}

# Return the rail nearest a level (0, vdd or vpp) and how far the level is from it
proc standby::rail {level vdd vpp} {
    set best 0
    set distance [expr {abs($level)}]
    foreach {name value} [list vdd $vdd vpp $vpp] {
        if {abs($level - $value) < $distance} {
            set best $name
            set distance [expr {abs($level - $value)}]
        }
    }
    return [list $best $distance]
}

# Add up the current of a group, in A, by rail, from one block run's printed values
# A group draws from its own supply sources and from every source that feeds one of its
# ports at a rail's level, since that current comes from the driving block's supply. What
# it takes from ports at ground goes to VSS and is kept under rail 0, and what it takes from
# the pins of hf_top under pin. Each source runs from its node to ground, so the current
# that it gives the block is negative.
proc standby::group_currents {values supply_sources feeds} {
    set totals [dict create]
    foreach source [concat $supply_sources $feeds] {
        lassign $source name rail
        if {![dict exists $totals $rail]} {
            dict set totals $rail 0.0
        }
        dict set totals $rail [expr {[dict get $totals $rail] - [printed $values $name#branch]}]
    }
    return $totals
}

# Format one line of the table
proc standby::table_line {label count rail amps} {
    set count [expr {$count eq "" ? "" : [format %3d $count]}]
    return [format "%-26s %3s  %-4s %10.2f nA" $label $count $rail [expr {$amps * 1e9}]]
}

# Read a key of one [[TABLE]] entry of a TOML file, picked by another key's value
proc standby::toml_entry {path table key value} {
    set entries {}
    set inside 0
    foreach line [split [hfmeas::read_text $path] "\n"] {
        set line [string trim $line]
        if {[regexp {^\[} $line]} {
            if {$inside} {
                lappend entries $current
            }
            set inside [expr {$line eq "\[\[$table\]\]"}]
            set current [dict create]
            continue
        }
        if {$inside && [regexp {^(\w+)\s*=\s*(.*)$} $line -> name text]} {
            dict set current $name [string trim $text]
        }
    }
    if {$inside} {
        lappend entries $current
    }
    foreach entry $entries {
        if {[dict exists $entry $key] && [dict get $entry $key] eq "\"$value\""} {
            return $entry
        }
    }
    error "standby: $path has no \[\[$table\]\] with $key = \"$value\""
}

# Return a TOML string's contents
proc standby::toml_string {text} {
    if {![regexp {^"([^"]*)"} $text -> value]} {
        error "standby: '$text' is not a string"
    }
    return $value
}

# Return a key of a TOML inline table such as {vpp = 3.3}
proc standby::toml_inline {text key} {
    set pattern [string map [list KEY $key] {(?:^\{|,)\s*KEY\s*=\s*([^,\s\}]+)}]
    if {![regexp $pattern $text -> value]} {
        error "standby: '$text' has no $key"
    }
    return [string trim $value {"}]
}

# Return the standby row's corner with its temperature, as signoff runs it
proc standby::corner_settings {} {
    variable root
    set limits [file join $root signoff hayfuse.limits.toml]
    set row [toml_entry $limits spec name standby]
    if {![regexp {^\[\s*"(\w+)"\s*\]} [dict get $row corners] -> name]} {
        error "standby: the standby row names no single corner"
    }
    set entry [toml_entry $limits corner name $name]
    set settings [dict create name $name]
    dict set settings process [toml_string [dict get $entry process]]
    dict set settings vdd [dict get $entry vdd]
    dict set settings vpp [toml_inline [dict get $entry params] vpp]
    dict set settings temp [toml_inline [dict get $row at] temp]
    foreach key {res cap hbt} {
        dict set settings $key typ
        if {[dict exists $entry $key]} {
            dict set settings $key [toml_string [dict get $entry $key]]
        }
    }
    return $settings
}

# Write the corner header that signoff gives a command bench
# The diode corner follows the process where the kit has one, as in signoff's own headers.
proc standby::write_header {path settings} {
    variable root
    set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    set process [dict get $settings process]
    set diode [expr {$process in {tt ss ff} ? $process : "tt"}]
    set options ""
    set in_spice 0
    foreach line [split [hfmeas::read_text [file join $root signoff hayfuse.toml]] "\n"] {
        if {[regexp {^\s*\[} $line]} {
            set in_spice [regexp {^\s*\[spice\]\s*$} $line]
        } elseif {$in_spice && [regexp {^\s*options\s*=\s*"([^"]*)"} $line -> options]} {
            break
        }
    }
    set temp [format %.1f [dict get $settings temp]]
    set text "* [dict get $settings name] temp=$temp\n"
    append text ".lib [file join $models cornerMOSlv.lib] mos_$process\n"
    append text ".lib [file join $models cornerMOShv.lib] mos_$process\n"
    append text ".lib [file join $models cornerRES.lib] res_[dict get $settings res]\n"
    append text ".lib [file join $models cornerCAP.lib] cap_[dict get $settings cap]\n"
    append text ".lib [file join $models cornerHBT.lib] hbt_[dict get $settings hbt]\n"
    append text ".lib [file join $models cornerDIO.lib] dio_$diode\n"
    append text ".include [file join $models sg13g2_bondpad.lib]\n"
    append text ".option seed=1 $options\n"
    append text ".temp $temp\n"
    append text ".param vdd=[dict get $settings vdd]\n"
    append text ".param vpp=[dict get $settings vpp]\n"
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Write the cells outside sign-off: the leaves from spice/ and the given core
proc standby::write_cells {path core} {
    variable root
    variable leaves
    set channel [open $path w]
    foreach leaf $leaves {
        puts $channel ".include [file join $root spice $leaf.spice]"
    }
    puts $channel ".include $core"
    close $channel
}

# Write the ngspice start-up file of a run folder
proc standby::write_spiceinit {folder} {
    set osdi [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi]
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10"
    foreach model {mosvar psp103 psp103_nqs r3_cmc} {
        puts $channel "osdi [file join $osdi $model.osdi]"
    }
    close $channel
}

# Return the include lines common to every deck
proc standby::includes {header cells} {
    variable root
    set text ".include $header\n.include $cells\n"
    foreach level {spice/hf_top.spice spice/hf_phase.spice spice/hf_rowdrv.spice spice/hf_colio.spice
        tb/lib/hf_array_bench.spice tb/lib/hf_benchfuse.spice} {
        append text ".include [file join $root $level]\n"
    }
    append text ".include [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]\n"
    return $text
}

# Return the sources of the bench fuses' global nets, as they stand after the chip testbench's program
proc standby::fuse_sources {} {
    return "vfuse_pa fuse_pa 0 1\nvfuse_pb fuse_pb 0 0\nvfuse_px fuse_px 0 1\nvref_short ref_short 0 0\nvref_open ref_open 0 0\n"
}

# Return the bench net of each hf_top port
proc standby::top_nets {ports} {
    set nets {}
    foreach port $ports {
        switch -glob -- $port {
            VDD { lappend nets vdd }
            VPP { lappend nets vpp }
            VSS { lappend nets 0 }
            CLK { lappend nets clk }
            READY_C { lappend nets ready }
            *_C* { lappend nets idle }
            Q* { lappend nets [string tolower $port] }
            default { error "standby: hf_top port $port has no bench net" }
        }
    }
    return $nets
}

# Write the idle transient of hf_top with the clock stopped at a level
proc standby::transient_deck {clock top includes} {
    variable first_edge
    variable period
    variable cycles
    variable stop
    variable window
    set points "0 0"
    for {set k 0} {$k < $cycles} {incr k} {
        set rise [expr {$first_edge + $k * $period}]
        set fall [expr {$rise + $period / 2}]
        append points " ${rise}n 0 [expr {$rise + 0.5}]n {vdd} ${fall}n {vdd} [expr {$fall + 0.5}]n 0"
    }
    if {$clock eq "high"} {
        set rise [expr {$first_edge + $cycles * $period}]
        append points " ${rise}n 0 [expr {$rise + 0.5}]n {vdd}"
    }
    set from [expr {$stop - $window}]
    set text "* hf_top idle, clock stopped $clock\n$includes"
    append text "\n* supplies, 100 ns ramps\n"
    append text "vvdd vdd_src 0 pwl(0 0 100n {vdd})\nrvdd vdd_src vdd 0.5\n"
    append text "vvpp vpp_src 0 pwl(0 0 100n {vpp})\nrvpp vpp_src vpp 0.5\n"
    append text "\n* clock, $cycles cycles so that the latches of hf_phase take their idle state\n"
    append text "vclk clk_src 0 pwl($points)\nrclk clk_src clk 100\ncclk clk 0 5f\n"
    append text "\n* controller outputs idle, low through the bench resistor\n"
    append text "ridle idle 0 1k\n"
    append text "* ready high, as after calibration\n"
    append text "rready ready vdd 1k\n"
    append text "\n* bench fuses\n[fuse_sources]"
    append text "\nxtop [top_nets [dict get $top ports]] hf_top\n"
    append text "\n.control\nset num_threads=1\n"
    append text "tran 1n ${stop}n ${from}n 1n\n"
    append text "meas tran tran_vdd avg i(vvdd) from=${from}n to=${stop}n\n"
    append text "meas tran tran_vpp avg i(vvpp) from=${from}n to=${stop}n\n"
    append text "let tran_vdd_a = -tran_vdd\nlet tran_vpp_a = -tran_vpp\n"
    append text "print tran_vdd_a tran_vpp_a\n"
    append text "set filetype=ascii\nwrite tran.raw\n.endc\n.end\n"
    return $text
}

# Return the transient's name for a net of hf_top
proc standby::top_node {net top} {
    set ports [dict get $top ports]
    set index [lsearch -exact -nocase $ports $net]
    if {$index >= 0} {
        return [lindex [top_nets $ports] $index]
    }
    return [string tolower "xtop.$net"]
}

# List the blocks of hf_top: path, subckt, nets, each net's node in the transient and the parent level
proc standby::blocks {top} {
    variable root
    variable expand
    set result {}
    foreach element [dict get $top elements] {
        # Only a resistor between two supply nets may stand outside a block
        lassign $element name a b
        if {![string match -nocase r* $name] || [rail_of $a] eq "" || [rail_of $b] eq ""} {
            error "standby: hf_top element '[join $element]' lies in no block"
        }
    }
    foreach instance [dict get $top instances] {
        lassign $instance name nets cell
        set nodes {}
        foreach net $nets {
            lappend nodes [top_node $net $top]
        }
        if {$cell ni $expand} {
            lappend result [list [string tolower $name] $cell $nets $nodes ""]
            continue
        }
        set level [subckt [file join $root spice $cell.spice] $cell]
        if {[llength [dict get $level elements]]} {
            error "standby: $cell holds elements outside its blocks"
        }
        foreach inner [dict get $level instances] {
            lassign $inner inner_name inner_nets inner_cell
            set mapped {}
            set inner_nodes {}
            foreach net $inner_nets {
                # Net names are compared as ngspice does, without case
                set index [lsearch -exact -nocase [dict get $level ports] $net]
                if {$index >= 0} {
                    lappend mapped [lindex $nets $index]
                    lappend inner_nodes [lindex $nodes $index]
                } else {
                    lappend mapped "$name.$net"
                    lappend inner_nodes [string tolower "xtop.$name.$net"]
                }
            }
            lappend result [list [string tolower "$name.$inner_name"] $inner_cell $mapped $inner_nodes $cell]
        }
    }
    return $result
}

# Return the rail of a supply net of hf_top, or an empty string
proc standby::rail_of {net} {
    variable supplies
    foreach {name rail} $supplies {
        if {[string equal -nocase $net $name]} {
            return $rail
        }
    }
    return ""
}

# Return the ports of a block's subcircuit, from its schematic, the bench array or the kit's cells
# An extracted core has the schematic's ports, which LVS holds it to.
proc standby::ports_of {cell} {
    variable root
    variable port_cache
    if {[info exists port_cache($cell)]} {
        return $port_cache($cell)
    }
    if {$cell eq "hf_array"} {
        set path [file join $root tb lib hf_array_bench.spice]
    } elseif {[string match sg13g2_* $cell]} {
        set path [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
    } else {
        set path [file join $root spice $cell.spice]
    }
    set port_cache($cell) [dict get [subckt $path $cell] ports]
    return $port_cache($cell)
}

# Return whether a port is one that its block holds
proc standby::holds {cell port} {
    variable outputs
    set found 0
    dict for {pattern ports} $outputs {
        if {[string match $pattern $cell]} {
            set held $ports
            set found 1
            break
        }
    }
    if {!$found} {
        error "standby: no held ports listed for $cell"
    }
    foreach pattern $held {
        if {[string match -nocase $pattern $port]} {
            return 1
        }
    }
    return 0
}

# Write one deck that runs every block of a group alone at its idle levels
# Returns the deck, its supply sources and port feeds with their rails, and the nodes set from the transient.
proc standby::block_deck {title blocks includes levels vdd vpp} {
    set text "* $title\n$includes"

    # Use the sparse solver, because KLU cannot add the entry that a nodeset needs on a node
    # that only a resistor reaches
    append text ".option sparse\n\n* bench fuses\n[fuse_sources]"
    set supply_sources {}
    set feeds {}
    set nodesets {}
    foreach block $blocks {
        lassign $block path cell nets nodes
        set name [string map {. _} $path]
        set ports [ports_of $cell]
        if {[llength $ports] != [llength $nodes]} {
            error "standby: $path has [llength $nodes] nets for the [llength $ports] ports of $cell"
        }
        append text "\n* $path ($cell)\n"
        set line $name
        foreach port $ports net $nets node $nodes {
            set rail [rail_of $net]
            if {[string equal -nocase $net VSS]} {
                append line " 0"
                continue
            }
            if {![dict exists $levels $node]} {
                error "standby: the transient has no level for $node"
            }
            set level [dict get $levels $node]
            set local [string tolower "${name}_$port"]
            append line " $local"
            if {$rail ne ""} {
                append text "vs_$local $local 0 $level\n"
                lappend supply_sources [list vs_$local $rail]
            } elseif {[holds $cell $port]} {
                lappend nodesets [list $local $level]
            } elseif {[string match xtop.* $node]} {
                append text "vf_$local $local 0 $level\n"
                lappend feeds [list vf_$local [lindex [rail $level $vdd $vpp] 0]]
            } else {
                # A pin of hf_top is driven from outside the IP, as in the chip testbench
                append text "vf_$local $local 0 $level\n"
                lappend feeds [list vf_$local pin]
            }
        }
        append text "$line $cell\n"
        set prefix "xtop.$path."
        dict for {node level} $levels {
            if {[string first $prefix $node] == 0 && [string first # $node] < 0} {
                lappend nodesets [list "$name.[string range $node [string length $prefix] end]" $level]
            }
        }
    }

    # Hold each latch in its transient state while the operating point converges
    foreach pair $nodesets {
        append text ".nodeset v([lindex $pair 0])=[lindex $pair 1]\n"
    }
    append text "\n.control\nset num_threads=1\nop\nprint all\n.endc\n.end\n"
    return [list $text $supply_sources $feeds $nodesets]
}

# Return the largest move of a held node from its transient level, with the node
proc standby::state_move {values nodesets} {
    set worst 0.0
    set where ""
    foreach pair $nodesets {
        lassign $pair node level
        set move [expr {abs([printed $values $node] - $level)}]
        if {$move > $worst} {
            set worst $move
            set where $node
        }
    }
    return [list $worst $where]
}

# Return the row label of a group
proc standby::label {group} {
    set labels {
        hf_phase "hf_phase kit cells" hf_array "array cells" sg13g2_buf_1 "output buffers"
        hf_ls "hf_ls shifters" hf_lsb "hf_lsb shifters" hf_slew "hf_slew resistors"
    }
    lassign $group parent cell
    if {[llength $group] == 1} {
        set cell $parent
    } elseif {$parent ne "hf_rowdrv"} {
        return "$parent $cell"
    }
    return [expr {[dict exists $labels $cell] ? [dict get $labels $cell] : $cell}]
}

# Split the standby current at one clock level and return the table's lines
proc standby::split_clock {clock folder header cells} {
    variable root
    variable state_tolerance
    variable level_tolerance
    variable sum_tolerance
    variable sum_tolerance_a
    file mkdir $folder
    write_spiceinit $folder
    set includes [includes $header $cells]
    set top_file [file join $root spice hf_top.spice]
    set top [subckt $top_file hf_top]

    # Run the idle transient and take every level at its last point
    puts "standby: clock stopped $clock, idle transient in $folder"
    set channel [open [file join $folder tran.sp] w]
    puts $channel [transient_deck $clock $top $includes]
    close $channel
    set started [clock seconds]
    set log [dcthresh::run_in $folder tran.sp tran.log]
    puts "standby: transient took [expr {[clock seconds] - $started}] s"
    set printed [read_printed $log]
    set levels [read_raw [file join $folder tran.raw]]
    set vdd [dict get $levels vdd]
    set vpp [dict get $levels vpp]
    set tran(vdd) [printed $printed tran_vdd_a]
    set tran(vpp) [printed $printed tran_vpp_a]

    # Group the blocks by their subcircuit and level, in the order of hf_top
    set groups [dict create]
    foreach block [blocks $top] {
        dict lappend groups [string trim "[lindex $block 4] [lindex $block 1]"] $block
    }

    # Write the port levels and report any that sits between rails
    set channel [open [file join $folder levels.txt] w]
    set intermediate {}
    foreach block [blocks $top] {
        foreach net [lindex $block 2] node [lindex $block 3] {
            if {[rail_of $net] ne "" || [string equal -nocase $net VSS]} {
                continue
            }
            set level [dict get $levels $node]
            puts $channel "[lindex $block 0] $net $level"
            if {[lindex [rail $level $vdd $vpp] 1] > $level_tolerance} {
                lappend intermediate "$node [format %.3f $level] V"
            }
        }
    }
    close $channel
    foreach item [lsort -unique $intermediate] {
        puts "standby: port between rails: $item"
    }

    # Run each group's blocks alone at those levels
    set lines {}
    array set sum {vdd 0.0 vpp 0.0 pin 0.0}
    dict for {group members} $groups {
        set name [string map {" " _} $group]
        lassign [block_deck "$group alone at idle, clock stopped $clock" $members $includes $levels $vdd $vpp] \
            text supply_sources feeds nodesets
        set channel [open [file join $folder dc_$name.sp] w]
        puts $channel $text
        close $channel
        set values [read_printed [dcthresh::run_in $folder dc_$name.sp dc_$name.log]]
        lassign [state_move $values $nodesets] move node
        if {$move > $state_tolerance} {
            error "standby: $group: $node settles at [printed $values $node] V in the operating point, [format %.3f $move] V from the transient"
        }
        set totals [group_currents $values $supply_sources $feeds]
        set count [llength $members]
        set label [label $group]
        set drawn 0
        foreach rail {vdd vpp} {
            if {[dict exists $totals $rail]} {
                set amps [dict get $totals $rail]
                lappend lines [table_line $label $count [string toupper $rail] $amps]
                set sum($rail) [expr {$sum($rail) + $amps}]
                set drawn 1
            }
        }
        if {[dict exists $totals pin]} {
            set sum(pin) [expr {$sum(pin) + [dict get $totals pin]}]
        }
        if {!$drawn} {
            # A block with no supply pin only passes on what its ports give it
            lappend lines [table_line $label $count - [expr {[dict exists $totals 0] ? [dict get $totals 0] : 0.0}]]
        }
        puts "standby: $label, $count alone, state within [format %.1f [expr {$move * 1e3}]] mV of the transient"
    }

    # Compare the sum with the whole circuit's transient
    foreach rail {vdd vpp} {
        lappend lines [table_line "sum of blocks" "" [string toupper $rail] $sum($rail)]
    }
    lappend lines [table_line "sum of blocks" "" both [expr {$sum(vdd) + $sum(vpp)}]]
    foreach rail {vdd vpp} {
        lappend lines [table_line "hf_top transient" "" [string toupper $rail] $tran($rail)]
    }
    lappend lines [table_line "hf_top transient" "" both [expr {$tran(vdd) + $tran(vpp)}]]
    lappend lines [table_line "from hf_top's inputs" "" pins $sum(pin)]
    foreach rail {vdd vpp} {
        set tolerance [expr {max($sum_tolerance_a, $sum_tolerance * abs($tran($rail)))}]
        if {abs($sum($rail) - $tran($rail)) > $tolerance} {
            error "standby: the blocks draw [format %.2f [expr {$sum($rail) * 1e9}]] nA from [string toupper $rail], the transient [format %.2f [expr {$tran($rail) * 1e9}]] nA"
        }
    }
    return $lines
}

# Take the corner from sign-off's settings, or make its header here as signoff would
proc standby::main {arguments} {
    variable root
    set clocks {low high}
    set core ""
    set out [file join $root build standby]
    foreach {option value} $arguments {
        switch -- $option {
            -clock {
                if {$value ni {low high both}} {
                    error "standby: -clock must be low, high or both"
                }
                set clocks [expr {$value eq "both" ? {low high} : $value}]
            }
            -core { set core [file normalize $value] }
            -expand { lappend standby::expand $value }
            -out { set out [file normalize $value] }
            default { error "standby: unknown option $option" }
        }
    }

    if {[info exists ::env(SIGNOFF_HEADER)] && $::env(SIGNOFF_HEADER) ne ""} {
        if {$core ne ""} {
            error "standby: under signoff the core comes from SIGNOFF_NETLIST, so -core is refused"
        }
        set folder $::env(SIGNOFF_DIR)
        set header $::env(SIGNOFF_HEADER)
        set cells $::env(SIGNOFF_NETLIST)
        set corner "$::env(SIGNOFF_CORNER), $::env(SIGNOFF_TEMP) C"
    } else {
        set settings [corner_settings]
        set corner "[dict get $settings name], [dict get $settings temp] C"
        set folder [file join $out "[dict get $settings name]_temp_[dict get $settings temp]"]
        file mkdir $folder
        set header [file join $folder header.spice]
        write_header $header $settings
        if {$core eq ""} {
            set core [file join $root build extracted hf_core.spice]
            if {![file readable $core]} {
                set core [file join $root spice hf_core.spice]
            }
        }
        set cells [file join $folder cells.spice]
        write_cells $cells $core
    }
    set view [hfmeas::core_view [expr {$core eq "" ? $cells : $core}]]
    puts "standby: $corner, core $view, header $header"

    foreach clock $clocks {
        set lines [split_clock $clock [file join $folder clock_$clock] $header $cells]
        set channel [open [file join $folder split_$clock.txt] w]
        puts $channel "* $corner, clock stopped $clock, core $view"
        puts $channel [join $lines "\n"]
        close $channel
        puts "standby: $corner, clock stopped $clock, core $view"
        foreach line $lines {
            puts $line
        }
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {standby::main $::argv} message]} {
        puts stderr $message
        exit 1
    }
}
