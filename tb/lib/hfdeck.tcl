# Deck pieces shared by the command testbenches

namespace eval hfdeck {}

# Return the ports of hf_phase in order, named as the nets of hf_top
proc hfdeck::phase_ports {} {
    set ports {clk t1 t2 rden_c rep_c wwl_c preoff_c extend_c ready_c}
    for {set r 0} {$r < 16} {incr r} {
        lappend ports row_c$r
    }
    for {set c 0} {$c < 8} {incr c} {
        lappend ports psel_c$c
    }
    for {set bit 0} {$bit < 6} {incr bit} {
        lappend ports cb_c$bit
    }
    lappend ports dly_in pre srst saen_b
    for {set bit 0} {$bit < 6} {incr bit} {
        lappend ports pu_b$bit
    }
    for {set r 0} {$r < 16} {incr r} {
        lappend ports wwl_in$r
    }
    for {set r 0} {$r < 16} {incr r} {
        lappend ports rwl_in$r
    }
    lappend ports rwlrep_in rden_in
    for {set c 0} {$c < 8} {incr c} {
        lappend ports psel_in$c
    }
    return [concat $ports vdd 0]
}

# Write the read-phase logic and its delay taps as in hf_top
# Each port sits on the net of its own name unless the dict nets maps it to another.
proc hfdeck::phase {nets} {
    set line xphase
    foreach port [phase_ports] {
        if {[dict exists $nets $port]} {
            append line " " [dict get $nets $port]
        } else {
            append line " " $port
        }
    }
    return "$line hf_phase\nxdly dly_in t1 t2 vdd 0 hf_dly\n"
}

# Return a dict that ties a list of ports to one net
proc hfdeck::tie {ports net} {
    set nets {}
    foreach port $ports {
        dict set nets $port $net
    }
    return $nets
}

# Return the ports of a numbered group, from first to last
proc hfdeck::group {prefix first last} {
    set ports {}
    for {set k $first} {$k <= $last} {incr k} {
        lappend ports $prefix$k
    }
    return $ports
}
