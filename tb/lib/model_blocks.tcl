# Block simulations for the model table

source [file join [file dirname [info script]] model_lib.tcl]
source [file join [file dirname [info script]] dcthresh.tcl]
source [file join [file dirname [info script]] hfdeck.tcl]

namespace eval modelblocks {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]

    # R_s and R_ref are taken at the trip voltage over this resistance, near the calibration current
    variable nominal_ref 10e3

    # PRE falls at this time in the settling run, with this edge, and the run lasts long enough to settle
    variable release_ns 20.0
    variable edge_ns 2.0
    variable settle_ns 400.0
}

# Write the head of a block deck: models, the sign-off cells and the supplies
proc modelblocks::head {title} {
    set text "* $title\n"
    append text ".include [dcthresh::setting HEADER]\n"
    append text ".include [dcthresh::setting NETLIST]\n"
    append text ".include [dcthresh::local_copy [file join $modelblocks::root spice hf_colio.spice]]\n"
    append text ".include [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]\n"
    append text "\n* supplies\n"
    append text "vdd vdd 0 [dcthresh::setting VDD]\n"
    append text "vpp vpp 0 [dcthresh::setting VPP]\n"
    return $text
}

# Return the replica column of the product's array, with its wire estimates and word-line load
proc modelblocks::replica_subckt {} {
    variable root
    set path [file join $root spice hf_array.spice]
    set channel [open $path r]
    set lines [split [read $channel] "\n"]
    close $channel
    set body {}
    foreach line $lines {
        if {[regexp {^(rbr_|cbr_|xfr|xqr|xqd)[0-9]} $line] || [regexp {^crr\s} $line]} {
            lappend body $line
        }
    }
    if {[llength $body] < 64} {
        error "modelblocks: $path holds no replica column"
    }
    return ".subckt model_replica BL_REP RWL_REP VSS\n[join $body \n]\n.ends model_replica\n"
}

# Write the six pull-up code sources for a code
proc modelblocks::code_sources {code prefix} {
    set vdd [dcthresh::setting VDD]
    set text ""
    for {set bit 0} {$bit < 6} {incr bit} {
        set level [expr {(($code >> $bit) & 1) ? 0 : $vdd}]
        append text "v${prefix}$bit ${prefix}$bit 0 $level\n"
    }
    return $text
}

# Sweep S of the sense inverter and latch, open, and return the trip voltage
proc modelblocks::trip {} {
    set vdd [dcthresh::setting VDD]
    set folder [file join [dcthresh::setting DIR] model_trip]
    set deck [head "sense trip"]
    append deck "
* sense inverter and latch, reset off and latch open
vs s 0 0
vsrst srst 0 0
vsaen saen_b 0 0
xsense s srst saen_b dout vdd 0 hf_sense

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vs 0 $vdd 0.0005
wrdata [file join $folder trip.txt] v(dout)
.endc
.end
"
    dcthresh::run model_trip $deck
    set data [hfmeas::read_wrdata [file join $folder trip.txt]]
    set names [dict keys $data]
    return [hfmodel::trip_voltage [dict get $data [lindex $names 0]] [dict get $data v(dout)] $vdd]
}

# Operating points of the pull-up bits, the series resistance, the bitline leakage and R_ref
proc modelblocks::currents {trip} {
    variable nominal_ref
    set vdd [dcthresh::setting VDD]
    set vpp [dcthresh::setting VPP]
    set current [expr {$trip / $nominal_ref}]
    set deck [head "pull-up, series resistance, leakage and reference at the trip"]

    append deck "\n* one pull-up a bit, S held at the trip\n"
    for {set bit 0} {$bit < 6} {incr bit} {
        append deck [code_sources [expr {1 << $bit}] pb${bit}_]
        append deck "xpu$bit vdd s$bit pb${bit}_0 pb${bit}_1 pb${bit}_2 pb${bit}_3 pb${bit}_4 pb${bit}_5 hf_pullup\n"
        append deck "vs$bit s$bit 0 $trip\n"
    }

    append deck "
* read switch and read NMOS in series with a plain 10 kOhm bench resistor
vrden rden 0 $vpp
vrwl rwl 0 $vpp
is 0 ss $current
xrsw bls rden ss 0 hf_rsw
rbench bls fns 10k
xcell fns 0 rwl 0 hf_cellfet

* a data column with every cell off and its bitline held at the trip
vpre pre 0 0
vsrst srst 0 0
vsaen saen_b 0 0
"
    append deck [code_sources 0 pl_]
    append deck "xcol bl pre srst saen_b rden vpp pl_0 pl_1 pl_2 pl_3 pl_4 pl_5 dout vdd vpp 0 hf_colio\n"
    append deck "vbl bl 0 $trip\n"
    for {set row 0} {$row < 16} {incr row} {
        append deck "xfl$row bl fnl$row 0 hf_fuse\nxql$row fnl$row 0 0 0 hf_cellfet\n"
    }

    append deck "
* the reference and its read NMOS
iref 0 br $current
xref br fnr 0 hf_ref
xqref fnr 0 rwl 0 hf_cellfet

.control
set num_threads=1
op
"
    for {set bit 0} {$bit < 6} {incr bit} {
        append deck "echo \"model_at_trip$bit \$&i(vs$bit)\"\n"
    }
    append deck "let rs = (v(ss) - v(bls) + v(fns)) / $current\n"
    append deck "echo \"model_r_series \$&rs\"\n"
    append deck "let leak = -i(vbl)\n"
    append deck "echo \"model_i_leak \$&leak\"\n"
    append deck "let rref = (v(br) - v(fnr)) / $current\n"
    append deck "echo \"model_r_ref \$&rref\"\n"
    for {set bit 0} {$bit < 6} {incr bit} {
        append deck "alter vs$bit dc = 0\n"
    }
    append deck "op\n"
    for {set bit 0} {$bit < 6} {incr bit} {
        append deck "echo \"model_at_ground$bit \$&i(vs$bit)\"\n"
    }
    append deck ".endc\n.end\n"

    set log [dcthresh::run model_currents $deck]
    set table [dict create]
    for {set bit 0} {$bit < 6} {incr bit} {
        set at_trip [dcthresh::figure $log model_at_trip$bit]
        set at_ground [dcthresh::figure $log model_at_ground$bit]
        if {$at_trip <= 0.0 || $at_ground < $at_trip} {
            error "modelblocks: pull-up bit $bit gives $at_trip A at the trip and $at_ground A at ground"
        }
        dict set table i_bit$bit $at_trip
        dict set table g_bit$bit [expr {($at_ground - $at_trip) / $trip}]
    }
    dict set table r_series [dcthresh::figure $log model_r_series]
    dict set table i_leak [dcthresh::figure $log model_i_leak]
    dict set table r_ref [dcthresh::figure $log model_r_ref]
    return $table
}

# Release the replica column at a code by a real PRE edge and fit the settling of S
proc modelblocks::settle {code} {
    variable release_ns
    variable edge_ns
    variable settle_ns
    set vdd [dcthresh::setting VDD]
    set vpp [dcthresh::setting VPP]
    set folder [file join [dcthresh::setting DIR] model_settle]
    set stop [expr {$release_ns + $settle_ns}]
    set deck [head "replica settling at code $code"]
    append deck [replica_subckt]
    append deck "
* replica column read at a fixed code
vrden rden 0 $vpp
vrwl rwl_rep 0 $vpp
vsrst srst 0 0
vsaen saen_b 0 0
vpre pre_src 0 pwl(0 $vdd ${release_ns}n $vdd [expr {$release_ns + $edge_ns}]n 0)
rpre pre_src pre 100
"
    append deck [code_sources $code pu_b]
    append deck "xcol bl_rep pre srst saen_b rden vpp pu_b0 pu_b1 pu_b2 pu_b3 pu_b4 pu_b5 q_rep vdd vpp 0 hf_colio\n"
    append deck "xrep bl_rep rwl_rep 0 model_replica\n"
    append deck "
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.1n ${stop}n 0 0.25n
linearize v(xcol.s) v(pre)
wrdata [file join $folder settle.txt] v(xcol.s) v(pre)
.endc
.end
"
    dcthresh::run model_settle $deck
    set data [hfmeas::read_wrdata [file join $folder settle.txt]]
    set ts [dict get $data time]

    # The start is counted from PRE's fall through half the supply, as the phase run times it
    set released [hfmeas::crossing $ts [dict get $data v(pre)] [expr {$vdd / 2.0}] fall]
    lassign [hfmodel::settling $ts [dict get $data v(xcol.s)] $released] tau start
    return [list $tau [expr {$start - $released}]]
}

# Time T1 and the fall of PRE after a rising clock edge, through hf_dly and hf_phase in a read
proc modelblocks::phases {} {
    variable root
    set vdd [dcthresh::setting VDD]
    set folder [file join [dcthresh::setting DIR] model_phases]
    set deck [head "read-phase timing"]
    append deck ".include [dcthresh::local_copy [file join $root spice hf_phase.spice]]\n"

    # The clock starts high, so the operating point finds every latch transparent
    append deck "
* clock and controller outputs of a read at code 63
vclk clk_src 0 pwl(0 $vdd 10n $vdd 10.5n 0 30n 0 30.5n $vdd)
rclk clk_src clk 100
cclk clk 0 5f
vhigh high 0 $vdd
vlow low 0 0
"
    set nets [hfdeck::tie [concat {wwl_c preoff_c extend_c ready_c} [hfdeck::group row_c 1 15] [hfdeck::group psel_c 0 7]] low]
    set nets [dict merge $nets [hfdeck::tie [concat {rden_c rep_c row_c0} [hfdeck::group cb_c 0 5]] high]]
    append deck [hfdeck::phase $nets]
    append deck "\n* PRE drives the gates of nine precharge devices\n"
    for {set c 0} {$c < 9} {incr c} {
        append deck "xpre$c 0 pre 0 hf_pre\n"
    }
    append deck "
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.1n 80n 0 0.1n
linearize v(clk) v(t1) v(pre)
wrdata [file join $folder phases.txt] v(clk) v(t1) v(pre)
.endc
.end
"
    dcthresh::run model_phases $deck
    set data [hfmeas::read_wrdata [file join $folder phases.txt]]
    set ts [dict get $data time]
    set level [expr {$vdd / 2.0}]

    # Take the edge at 30 ns, after the operating point's own high phase
    set window [lsearch -bisect -real $ts 20e-9]
    set ts [lrange $ts $window end]
    set edge [hfmeas::crossing $ts [lrange [dict get $data v(clk)] $window end] $level rise]
    set t1 [hfmeas::crossing $ts [lrange [dict get $data v(t1)] $window end] $level rise]
    set pre [hfmeas::crossing $ts [lrange [dict get $data v(pre)] $window end] $level fall]
    return [list [expr {$t1 - $edge}] [expr {$pre - $edge}]]
}

# Build the whole table at the sign-off corner
proc modelblocks::table {} {
    set table [dict create corner [dcthresh::setting CORNER] vdd [dcthresh::setting VDD]]
    set trip [trip]
    dict set table v_trip $trip
    puts [format "model: sense trip %.4f V" $trip]

    set table [dict merge $table [currents $trip]]
    set code [hfmodel::table_dc_code $table]
    if {$code > 63} {
        error "modelblocks: no code reaches the reference in DC"
    }
    puts [format "model: unit %.4g A, series %.1f Ohm, reference %.1f Ohm, leakage %.3g A, DC code %d" \
        [dict get $table i_bit0] [dict get $table r_series] [dict get $table r_ref] [dict get $table i_leak] $code]

    # The bitline capacitance is the settling time constant times the conductance on it at that code
    lassign [settle $code] tau offset
    lassign [phases] t1 release
    dict set table tau_settle $tau
    dict set table t1 $t1
    dict set table t2 [expr {$release + $offset}]
    set conductance [expr {1.0 / ([dict get $table r_ref] + [dict get $table r_series])}]
    for {set bit 0} {$bit < 6} {incr bit} {
        if {($code >> $bit) & 1} {
            set conductance [expr {$conductance + [dict get $table g_bit$bit]}]
        }
    }
    dict set table c_bitline [expr {$tau * $conductance}]
    puts [format "model: settling %.2f ns at code %d, bitline %.3f pF, T1 %.1f ns, PRE falls %.1f ns and S starts %.1f ns later" \
        [expr {$tau * 1e9}] $code [expr {[dict get $table c_bitline] * 1e12}] [expr {$t1 * 1e9}] \
        [expr {$release * 1e9}] [expr {$offset * 1e9}]]
    return $table
}
