# Standby split cases

source [file join $root tb standby standby_split.tcl]
set scratch [file join [pwd] build tests standby]
file mkdir $scratch

# Write a text file in the scratch folder and return its path
proc scratch_file {name text} {
    global scratch
    set path [file join $scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Build an ASCII raw file of three vectors over two points
proc raw_text {{points 2} {last_x 3.63}} {
    set text "Title: * idle\nPlotname: Transient Analysis\nFlags: real\n"
    append text "No. Variables: 3\nNo. Points: $points\nVariables:\n"
    append text "\t0\ttime\ttime\n\t1\tv(xtop.xrow.xwwl0.x)\tvoltage\n\t2\tvvdd#branch\tcurrent\n"
    append text "Values:\n 0\t1.99e-06\n\t0.0\n\t-3.0e-06\n"
    append text " 1\t2.0e-06\n\t$last_x\n\t-3.44e-06\n"
    return $text
}

# Build the printed lines of one block run: two supplies and three port feeds
proc printed_text {} {
    return "vs_xa_vdd#branch = -1.5e-07\nvs_xa_vpp#branch = -3.445e-08\nvf_xa_srst#branch = -1.57e-09\nvf_xa_bl#branch = 2.8e-08\nvf_xa_clk#branch = 3.6e-08\nxa.sn = 1.3192\n"
}
set sources {{vs_xa_vdd vdd} {vs_xa_vpp vpp}}
set feeds {{vf_xa_srst vdd} {vf_xa_bl 0} {vf_xa_clk pin}}

check standby_raw_takes_last_point {
    set levels [standby::read_raw [scratch_file good.raw [raw_text]]]
    near [dict get $levels xtop.xrow.xwwl0.x] 3.63 1e-12
    near [dict get $levels vvdd#branch] -3.44e-06 1e-15
    near [dict get $levels time] 2.0e-06 1e-15
}

check standby_raw_refuses_cut_short_garbled_and_missing {
    set text [raw_text]
    refuses {standby::read_raw [scratch_file short.raw [string range $text 0 end-12]]}
    refuses {standby::read_raw [scratch_file garbled.raw [raw_text 2 3.6x3]]}
    refuses {standby::read_raw [scratch_file points.raw [raw_text 3]]}
    refuses {standby::read_raw [scratch_file novalues.raw [string range $text 0 [string first Values: $text]-1]]}
    refuses {standby::read_raw [file join $scratch absent.raw]}
}

check standby_group_currents_sign_and_rail {
    set totals [standby::group_currents [standby::read_printed [printed_text]] $sources $feeds]
    near [dict get $totals vdd] 151.57e-9 1e-15
    near [dict get $totals vpp] 34.45e-9 1e-15
    near [dict get $totals 0] -28e-9 1e-15
    near [dict get $totals pin] -36e-9 1e-15
}

check standby_group_currents_refuse_missing_and_garbled_lines {
    set text [printed_text]
    set missing [string map {"vs_xa_vpp#branch = -3.445e-08\n" ""} $text]
    refuses {standby::group_currents [standby::read_printed $missing] $sources $feeds}
    refuses {standby::read_printed [string map {-1.5e-07 -1.5e-0x7} $text]}
    refuses {standby::group_currents [standby::read_printed ""] $sources $feeds}
}

check standby_state_move_picks_largest_both_orders {
    set values [dict create a 1.32 b 0.02 c 0.70]
    set forward {{a 1.30} {b 0.0} {c 1.32}}
    lassign [standby::state_move $values $forward] move node
    near $move 0.62 1e-12
    if {$node ne "c"} {
        error "picked $node"
    }
    lassign [standby::state_move $values [lreverse $forward]] move node
    near $move 0.62 1e-12
    if {$node ne "c"} {
        error "picked $node in reverse"
    }
    refuses {standby::state_move $values {{d 0.0}}}
}

check standby_rail_nearest_level {
    lassign [standby::rail 1.25 1.32 3.63] rail distance
    near $distance 0.07 1e-12
    if {$rail ne "vdd" || [lindex [standby::rail 3.5 1.32 3.63] 0] ne "vpp" || [lindex [standby::rail 0.3 1.32 3.63] 0] ne "0"} {
        error "wrong rail"
    }
}

check standby_subckt_joins_continuations {
    set path [scratch_file top.spice "* top\n.subckt top A B\n+ VDD VSS\nxone A n1 VDD VSS inv \$ first stage\n+ w=1u\nxtwo n1\n+ B VDD VSS buf\nr1 VDD VSS 5\n.ends top\n"]
    set top [standby::subckt $path top]
    if {[dict get $top ports] ne {A B VDD VSS}} {
        error "ports [dict get $top ports]"
    }
    if {[dict get $top instances] ne {{xone {A n1 VDD VSS} inv} {xtwo {n1 B VDD VSS} buf}}} {
        error "instances [dict get $top instances]"
    }
    if {[llength [dict get $top elements]] != 1} {
        error "elements [dict get $top elements]"
    }
    refuses {standby::subckt $path other}
}

check standby_toml_corner_and_row {
    set path [scratch_file limits.toml "\[\[corner\]\]\nname = \"slow\"\nvdd = 1.08\nparams = {vpp = 2.97}\n\n\[\[corner\]\]\nname = \"fast\"\nprocess = \"ff\"\nvdd = 1.32\nparams = {vpp = 3.63}\n\n\[\[spec\]\]\nname = \"standby\"\ncorners = \[\"fast\"\]\nat = {temp = 125}\n"]
    set corner [standby::toml_entry $path corner name fast]
    near [dict get $corner vdd] 1.32 1e-12
    near [standby::toml_inline [dict get $corner params] vpp] 3.63 1e-12
    near [standby::toml_inline [dict get [standby::toml_entry $path spec name standby] at] temp] 125 1e-12
    refuses {standby::toml_entry $path corner name typ}
    refuses {standby::toml_inline {{temp = 125}} vpp}
}
