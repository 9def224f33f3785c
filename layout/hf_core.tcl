# hf_core layout

# Pull-up unit
set unit_w 0.33
set unit_l 9

# Read switch, total width over its fingers
set rsw_w 48
set rsw_l 0.6
set rsw_fingers 4

# Sense inverter and latch: kind, w, l
set sense_sizes {
    xrst {n 2   0.13}
    xsn  {n 2   0.5}
    xsp  {p 1   0.5}
    xen  {n 0.5 0.13}
    xep  {p 1   0.13}
    xin  {n 0.5 0.13}
    xip  {p 0.5 0.13}
    xon  {n 1   0.13}
    xop  {p 2   0.13}
    xfn  {n 0.5 0.13}
    xfp  {p 1   0.13}
    xhn  {n 0.5 0.13}
    xhp  {p 0.5 0.13}
}

set output build/layout/hf_core.gds

# Sense columns from the outer edge: PMOS, its left and right nets, NMOS, its nets, gate
set sense_columns {
    {{}  {}   {}  xrst S    VSS SRST}
    {xsp SN   VDD xsn  SN   VSS S}
    {xip M    SN  xhn  M    MB  SAEN_B}
    {xhp M    MB  xin  M    SN  SAEN}
    {xep SAEN VDD xen  SAEN VSS SAEN_B}
    {xop DOUT VDD xon  DOUT VSS M}
    {xfp MB   VDD xfn  MB   VSS DOUT}
}

# Sense tracks, each list from the bottom up
set bottom_tracks {DOUT SAEN MB M SN S}
set middle_tracks {S SRST SAEN_B SAEN M DOUT}
set top_tracks {SN M MB SAEN DOUT}

# Sense risers on Metal4 and the columns they run over
set risers {S 0 SN 1 M 2 MB 3 SAEN 4 DOUT 5}

# Drawing helpers

proc on_grid {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [on_grid $x1]um [on_grid $y1]um [on_grid $x2]um [on_grid $y2]um
    paint $layer
}

proc via {lower x y {width 0.3} {height 0.3}} {
    set upper [expr {$lower + 1}]
    set dx [expr {$width / 2.0}]
    set dy [expr {$height / 2.0}]
    rect m$lower [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
    rect m$upper [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
    rect via$lower [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Stack Via2 and Via3 on a Metal3 pad that meets M3.d
proc via_stack {x y} {
    via 2 $x $y 0.5 0.3
    via 3 $x $y 0.5 0.3
}

proc pin_label {name layer x y} {
    rect $layer [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    box values [on_grid $x]um [on_grid $y]um [on_grid $x]um [on_grid $y]um
    label $name c $layer
}

# Place a kit transistor with its gate centred on (x, y)
array set generated {}
proc mos {kind w l x y {fingers 1} {top 1} {bottom 1} args} {
    global generated
    set device [dict get {p sg13_lv_pmos n sg13_lv_nmos hv sg13_hv_nmos} $kind]
    set key [list $device $w $l $fingers $top $bottom {*}$args]
    if {![info exists generated($key)]} {
        set generated($key) [magic::gencell_makecell sg13g2::$device \
            w $w l $l nf $fingers m 1 guard 0 topc $top botc $bottom \
            viasrc 0 viadrn 0 viagate 0 doports 0 {*}$args]
    }
    # The generator centres the cell on its bounding box, which a single gate contact shifts.
    set reach_top [expr {$top ? 0.37 : 0.18}]
    set reach_bottom [expr {$bottom ? 0.37 : 0.18}]
    set origin [expr {$y + ($reach_top - $reach_bottom) / 2.0}]
    getcell $generated($key) child 0 0 parent [on_grid $x]um [on_grid $origin]um
}

proc sense_size {name} {
    global sense_sizes
    return [dict get $sense_sizes $name]
}

proc on_track {tracks_var net x} {
    upvar $tracks_var tracks
    dict lappend tracks $net $x
}

proc widest {kind} {
    global sense_sizes
    set widest 0
    dict for {name size} $sense_sizes {
        lassign $size device_kind w
        if {$device_kind eq $kind} { set widest [expr {max($widest, $w)}] }
    }
    return $widest
}

# Sense cell

proc draw_sense {} {
    global sense_columns bottom_tracks middle_tracks top_tracks risers
    global sense_x sense_width sense_height sense_vdd_y sense_track_y
    load hf_sense -silent
    puts "hf_core: drawing hf_sense"

    # Stack the rows and channels from the VSS rail up
    set y 1.6
    foreach net $bottom_tracks {
        set y_bottom($net) $y
        set y [expr {$y + 0.6}]
    }
    set y_n [expr {$y + 0.2 + [widest n] / 2.0}]
    set y [expr {$y_n + [widest n] / 2.0 + 0.9}]
    foreach net $middle_tracks {
        set y_middle($net) $y
        set y [expr {$y + 0.6}]
    }
    set y_p [expr {$y + 0.3 + [widest p] / 2.0}]
    set y_well [expr {$y_p - [widest p] / 2.0 - 0.5}]
    set y [expr {$y_p + [widest p] / 2.0 + 0.9}]
    foreach net $top_tracks {
        set y_top($net) $y
        set y [expr {$y + 0.6}]
    }
    set sense_vdd_y $y
    set sense_height [expr {$y + 1.4}]

    # Space the columns by the longest channel in each
    set x 0.6
    set previous 0
    set sense_x {}
    foreach column $sense_columns {
        set half 0
        foreach device [list [lindex $column 0] [lindex $column 3]] {
            if {$device eq ""} continue
            set l [lindex [sense_size $device] 2]
            set half [expr {max($half, $l / 2.0 + 0.19 + 0.145)}]
        }
        set x [expr {ceil(($x + $previous + 0.6 + $half) / 0.05 - 1e-6) * 0.05}]
        lappend sense_x $x
        set previous $half
    }
    set sense_width [expr {ceil(($x + $previous + 0.6) / 0.05 - 1e-6) * 0.05}]

    set top {}
    set middle {}
    set bottom {}

    # Place the transistors and strap their sources and drains
    foreach column $sense_columns xc $sense_x {
        lassign $column pdev pleft pright ndev nleft nright gate
        set gate_low {}
        set gate_high {}
        foreach device [list $pdev $ndev] left [list $pleft $nleft] right [list $pright $nright] \
                yc [list $y_p $y_n] side {top bottom} {
            if {$device eq ""} continue
            lassign [sense_size $device] kind w l
            mos $kind $w $l $xc $yc 1 [expr {$kind eq "n"}] [expr {$kind eq "p"}]
            set reach [expr {$l / 2.0 + 0.19}]
            foreach net [list $left $right] xs [list [expr {$xc - $reach}] [expr {$xc + $reach}]] {
                via 1 $xs $yc 0.26 0.3
                if {$net eq "VDD"} {
                    set end [expr {$sense_vdd_y + 0.25}]
                    via 1 $xs $end
                } elseif {$net eq "VSS"} {
                    set end 0.25
                    via 1 $xs $end
                } elseif {$side eq "top"} {
                    set end $y_top($net)
                    via 2 $xs $end 0.21 0.3
                    on_track top $net $xs
                } else {
                    set end $y_bottom($net)
                    via 2 $xs $end 0.21 0.3
                    on_track bottom $net $xs
                }
                rect m2 [expr {$xs - 0.105}] [expr {min($yc, $end) - 0.145}] \
                    [expr {$xs + 0.105}] [expr {max($yc, $end) + 0.145}]
            }
            if {$kind eq "p"} {
                set gate_high [expr {$yc - $w / 2.0 - 0.22}]
            } else {
                set gate_low [expr {$yc + $w / 2.0 + 0.22}]
            }
        }

        # Strap the gates through the middle channel
        set yg $y_middle($gate)
        if {$gate_high eq ""} { set gate_high [expr {$yg + 0.15}] }
        rect m1 [expr {$xc - 0.13}] $gate_low [expr {$xc + 0.13}] $gate_high
        via 1 $xc $yg 0.26 0.3
        on_track middle $gate $xc
    }

    # Join the channels with risers
    foreach {net column} $risers {
        set xr [lindex $sense_x $column]
        set ys {}
        if {[info exists y_bottom($net)]} {
            via 3 $xr $y_bottom($net)
            on_track bottom $net $xr
            lappend ys $y_bottom($net)
        }
        if {[info exists y_top($net)]} {
            via 3 $xr $y_top($net)
            on_track top $net $xr
            lappend ys $y_top($net)
        }
        if {[info exists y_middle($net)]} {
            via_stack $xr $y_middle($net)
            on_track middle $net $xr
            lappend ys $y_middle($net)
        }
        set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.15}]
        set y2 [expr {[tcl::mathfunc::max {*}$ys] + 0.15}]
        # S runs the full height, on to the array above and the read switch below.
        if {$net eq "S"} {
            set y1 0
            set y2 $sense_height
        }
        rect m4 [expr {$xr - 0.15}] $y1 [expr {$xr + 0.15}] $y2
    }

    # Draw the tracks, with SRST and SAEN_B out to the inner edge and DOUT to the outer
    foreach {channel layer} {top m3 middle m2 bottom m3} {
        dict for {net xs} [set $channel] {
            set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
            set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
            if {$channel eq "middle" && $net in {SRST SAEN_B}} { set x2 $sense_width }
            if {$channel eq "bottom" && $net eq "DOUT"} { set x1 0 }
            set y [dict get [array get y_$channel] $net]
            rect $layer $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
        }
    }
    set sense_track_y [dict create SRST $y_middle(SRST) SAEN_B $y_middle(SAEN_B) DOUT $y_bottom(DOUT)]

    # Draw the rails on their taps
    set inner [expr {$sense_width - 0.4}]
    rect m1 0 0 $sense_width 1.0
    rect psd 0.4 0.55 $inner 0.95
    rect psc 0.47 0.67 [expr {$inner - 0.07}] 0.83
    rect m1 0 $sense_vdd_y $sense_width [expr {$sense_vdd_y + 1.0}]
    rect nsd 0.4 [expr {$sense_vdd_y + 0.45}] $inner [expr {$sense_vdd_y + 0.85}]
    rect nsc 0.47 [expr {$sense_vdd_y + 0.57}] [expr {$inner - 0.07}] [expr {$sense_vdd_y + 0.73}]
    rect nwell 0 $y_well $sense_width $sense_height
}

# Read switch cell

proc draw_rsw {} {
    global rsw_w rsw_l rsw_fingers rsw_pitch rsw_half
    load hf_rsw -silent
    puts "hf_core: drawing hf_rsw"
    set w [expr {double($rsw_w) / $rsw_fingers}]
    set rsw_half [expr {$w / 2.0}]
    set rsw_pitch [expr {$rsw_l + 0.38}]
    mos hv $w $rsw_l 0 0 $rsw_fingers 1 1 conn_gates 1

    # Take the drains (even strips) down to BL and the sources (odd strips) up to S
    set reach [expr {$rsw_half - 0.07}]
    for {set k 0} {$k <= $rsw_fingers} {incr k} {
        set x [expr {($k - $rsw_fingers / 2.0) * $rsw_pitch}]
        rect via1 [expr {$x - 0.1}] [expr {-$reach + 0.1}] [expr {$x + 0.1}] [expr {$reach - 0.1}]
        if {$k % 2 == 0} {
            rect m2 [expr {$x - 0.15}] [expr {-$rsw_half - 1.5}] [expr {$x + 0.15}] $reach
        } else {
            rect m2 [expr {$x - 0.15}] [expr {-$reach}] [expr {$x + 0.15}] [expr {$rsw_half + 1.5}]
        }
    }
    set x_last [expr {$rsw_fingers / 2.0 * $rsw_pitch}]
    set x_first [expr {-$x_last}]
    rect m2 [expr {$x_first - 0.15}] [expr {-$rsw_half - 1.5}] [expr {$x_last + 0.15}] [expr {-$rsw_half - 0.9}]
    rect m2 [expr {$x_first + $rsw_pitch - 0.15}] [expr {$rsw_half + 0.9}] \
        [expr {$x_last - $rsw_pitch + 0.15}] [expr {$rsw_half + 1.5}]

    # Bring the gate strap out to the inner side
    set yg [expr {$rsw_half + 0.22}]
    rect m1 0 [expr {$yg - 0.08}] [expr {$x_last + 0.9}] [expr {$yg + 0.08}]
    via 1 [expr {$x_last + 0.75}] $yg

    # Tap the substrate on the outer side
    set xt [expr {$x_first - 1.6}]
    rect psd [expr {$xt - 0.2}] [expr {-$rsw_half}] [expr {$xt + 0.2}] $rsw_half
    rect psc [expr {$xt - 0.08}] [expr {-$rsw_half + 0.07}] [expr {$xt + 0.08}] [expr {$rsw_half - 0.07}]
    rect m1 [expr {$xt - 0.2}] [expr {-$rsw_half}] [expr {$xt + 0.2}] $rsw_half
}

# Common-centroid plan of the pull-up units, four stacks of 32 between end dummies
#
# Stacks 2 and 3 are stacks 1 and 0 turned end for end, so both columns of every bit
# above bit 0 centre on the middle of the array. The two bit-0 units sit side by side
# at the centre, and their images in stack 2 are dummies.
proc pullup_plan {} {
    set stack0 {}
    for {set i 0} {$i < 8} {incr i} { lappend stack0 A5 B5 B5 A5 }
    set stack1 {A4 B4 B4 A4 A3 B3 B3 A3 A4 B4 B4 A4 A2 B2 A1 A0
                B0 B1 B2 A2 A4 B4 B4 A4 A3 B3 B3 A3 A4 B4 B4 A4}
    set stack2 {}
    foreach unit [lreverse $stack1] {
        lappend stack2 [expr {[string index $unit 1] eq "0" ? "D" : $unit}]
    }
    set plan {}
    foreach stack [list $stack0 $stack1 $stack2 [lreverse $stack0]] {
        lappend plan [concat D $stack D]
    }
    return $plan
}

# Top cell

proc draw_core {} {
    global unit_w unit_l rsw_fingers rsw_pitch rsw_half risers
    global sense_x sense_width sense_height sense_vdd_y sense_track_y
    load hf_core -silent
    puts "hf_core: drawing the pull-up array"

    # Lay out the array around one unit
    set half_l [expr {$unit_l / 2.0}]
    set x_source [expr {-$half_l - 0.19}]
    set x_drain [expr {$half_l + 0.19}]
    set x_tap [expr {$x_source - 1.0}]
    set x_line(A) [expr {$x_drain + 0.66}]
    set x_line(B) [expr {$x_drain + 1.36}]
    set y_contact [expr {$unit_w / 2.0 + 0.22}]
    set unit_pitch [on_grid [expr {max(1.2, $unit_w + 0.9)}]]
    set stack_pitch [on_grid [expr {2 * $half_l + 3.6}]]
    set gate_pitch [expr {min(1.2, ($unit_l - 1.5) / 5.0)}]
    if {$gate_pitch < 0.55} { error "a ${unit_l} um unit leaves no room for six gate lines" }
    for {set k 0} {$k < 6} {incr k} { set x_gate($k) [on_grid [expr {($k - 2.5) * $gate_pitch}]] }

    set plan [pullup_plan]
    set slots [llength [lindex $plan 0]]
    set x_array [on_grid [expr {1.5 - $x_tap + 0.2}]]
    set center [expr {$x_array + 1.5 * $stack_pitch}]

    # Stack the read switches, sense cells and array from the bottom
    set rsw_y [expr {1.5 + $rsw_half + 1.5}]
    set sense_y [expr {$rsw_y + $rsw_half + 2.0}]
    set y_array [expr {$sense_y + $sense_height + 3.0}]
    set y_last [expr {$y_array + ($slots - 1) * $unit_pitch}]
    set y_top [expr {$y_last + $y_contact + 0.4}]
    set y_bus(A) [expr {$y_array - 1.6}]
    set y_bus(B) [expr {$y_array - 2.4}]

    # Place the units and dummies and strap them
    foreach stack $plan s {0 1 2 3} {
        set xs [expr {$x_array + $s * $stack_pitch}]
        for {set r 0} {$r < $slots} {incr r} {
            set unit [lindex $stack $r]
            set y [expr {$y_array + $r * $unit_pitch}]
            mos p $unit_w $unit_l $xs $y 1 1 0
            rect m1 [expr {$xs + $x_tap}] [expr {$y - 0.08}] [expr {$xs + $x_source + 0.13}] [expr {$y + 0.08}]
            if {$unit eq "D"} {
                rect m1 [expr {$xs + $x_source - 0.13}] [expr {$y - 0.08}] \
                    [expr {$xs - $half_l + 0.15}] [expr {$y + $y_contact + 0.08}]
                rect m1 [expr {$xs + $half_l - 0.15}] [expr {$y - 0.08}] \
                    [expr {$xs + $x_drain + 0.13}] [expr {$y + $y_contact + 0.08}]
                continue
            }
            set column [string index $unit 0]
            set bit [string index $unit 1]
            set xl [expr {$xs + $x_line($column)}]
            rect m1 [expr {$xs + $x_drain - 0.13}] [expr {$y - 0.105}] [expr {$xl + 0.145}] [expr {$y + 0.105}]
            via 1 $xl $y
            via 1 [expr {$xs + $x_gate($bit)}] [expr {$y + $y_contact}]
            lappend where($unit) [list $xs $y]
        }

        # Tap the N-well under the VDD strap
        set xt [expr {$xs + $x_tap}]
        rect nsd [expr {$xt - 0.2}] [expr {$y_array - 0.6}] [expr {$xt + 0.2}] $y_top
        rect nsc [expr {$xt - 0.08}] [expr {$y_array - 0.53}] [expr {$xt + 0.08}] [expr {$y_top - 0.07}]
        rect m1 [expr {$xt - 0.2}] [expr {$y_array - 0.6}] [expr {$xt + 0.2}] $y_top

        # Run the gate lines up to their buses and the drain lines down to theirs
        for {set k 0} {$k < 6} {incr k} {
            set xg [expr {$xs + $x_gate($k)}]
            set yb [expr {$y_top + 0.8 + 0.8 * $k}]
            rect m2 [expr {$xg - 0.15}] [expr {$y_array - 0.6}] [expr {$xg + 0.15}] [expr {$yb + 0.15}]
            via 2 $xg $yb
        }
        foreach column {A B} {
            set xl [expr {$xs + $x_line($column)}]
            rect m2 [expr {$xl - 0.15}] [expr {$y_bus($column) - 0.15}] [expr {$xl + 0.15}] [expr {$y_last + 0.6}]
            via 2 $xl $y_bus($column)
        }
    }

    # Report the centroids
    foreach bit {0 1 2 3 4 5} {
        set line "hf_core: bit $bit"
        foreach column {A B} {
            set units $where($column$bit)
            set x 0
            set y 0
            foreach unit $units {
                set x [expr {$x + [lindex $unit 0]}]
                set y [expr {$y + [lindex $unit 1]}]
            }
            set n [llength $units]
            append line [format "  %s %2d units at (%.3f, %.3f)" $column $n [expr {$x / $n}] [expr {$y / $n}]]
        }
        puts $line
    }

    # Draw the buses, the array rails and the array well
    set x_left [expr {$x_array + $x_tap - 0.2}]
    set x_right [expr {$x_array + 3 * $stack_pitch + $x_line(B) + 0.15}]
    for {set k 0} {$k < 6} {incr k} {
        set yb [expr {$y_top + 0.8 + 0.8 * $k}]
        rect m3 0.3 [expr {$yb - 0.18}] [expr {$x_array + 3 * $stack_pitch + $x_gate($k) + 0.15}] [expr {$yb + 0.18}]
        pin_label PU_B$k m3 [expr {0.6 + 2.5 * ($k % 2)}] $yb
    }
    foreach column {A B} {
        rect m3 [expr {$x_array + $x_line(A) - 0.15}] [expr {$y_bus($column) - 0.18}] \
            $x_right [expr {$y_bus($column) + 0.18}]
    }
    set x_rail [expr {$x_array + 3 * $stack_pitch + $x_tap + 0.2}]
    rect m1 $x_left [expr {$y_array - 1.0}] $x_rail [expr {$y_array - 0.6}]
    rect m1 $x_left $y_top $x_rail [expr {$y_top + 0.4}]
    rect nwell [expr {$x_left - 0.6}] [expr {$y_array - 1.2}] [expr {$x_right + 0.6}] [expr {$y_top + 0.4}]
    pin_label VDD m1 [expr {$x_left + 0.2}] [expr {$y_top + 0.2}]

    # Mirror the sense cells about the centre line
    puts "hf_core: placing the sense cells and read switches"
    getcell hf_sense child [on_grid $sense_width]um 0um parent [on_grid $center]um [on_grid $sense_y]um
    getcell hf_sense h child [on_grid $sense_width]um 0um parent [on_grid $center]um [on_grid $sense_y]um
    set x_riser [lindex $sense_x [dict get $risers S]]
    set riser(A) [expr {$center - $sense_width + $x_riser}]
    set riser(B) [expr {$center + $sense_width - $x_riser}]

    # Put a source strip of each read switch under its S riser
    set x_strip1 [expr {(1 - $rsw_fingers / 2.0) * $rsw_pitch}]
    set rsw_x(A) [expr {$riser(A) - $x_strip1}]
    set rsw_x(B) [expr {$riser(B) + $x_strip1}]
    getcell hf_rsw child 0 0 parent [on_grid $rsw_x(A)]um [on_grid $rsw_y]um
    getcell hf_rsw h child 0 0 parent [on_grid $rsw_x(B)]um [on_grid $rsw_y]um

    # Carry S from the array buses through the sense cells to the read switches
    set y_sense_top [expr {$sense_y + $sense_height}]
    set y_s_bar [expr {$rsw_y + $rsw_half + 1.2}]
    foreach column {A B} name {S_REP S0} {
        rect m4 [expr {$riser($column) - 0.15}] [expr {$y_s_bar - 0.25}] \
            [expr {$riser($column) + 0.15}] [expr {$sense_y + 0.5}]
        via_stack $riser($column) $y_s_bar
        rect m4 [expr {$riser($column) - 0.15}] [expr {$y_sense_top - 0.5}] \
            [expr {$riser($column) + 0.15}] [expr {$y_bus($column) + 0.15}]
        via 3 $riser($column) $y_bus($column)
        pin_label $name m4 $riser($column) [expr {$y_sense_top + 0.5}]
    }

    # Join the read switch gates
    set y_rden [expr {$rsw_y + $rsw_half + 0.22}]
    set x_gate_via [expr {$rsw_fingers / 2.0 * $rsw_pitch + 0.75}]
    rect m2 [expr {$rsw_x(A) + $x_gate_via - 0.15}] [expr {$y_rden - 0.15}] \
        [expr {$rsw_x(B) - $x_gate_via + 0.15}] [expr {$y_rden + 0.15}]
    pin_label RDEN m2 $center $y_rden

    # Label the bitlines
    foreach column {A B} name {BL_REP BL0} {
        pin_label $name m2 $rsw_x($column) [expr {$rsw_y - $rsw_half - 1.2}]
    }

    # Run VSS across the sense cells and down to the read switch taps
    set x_tap_rsw [expr {-$rsw_fingers / 2.0 * $rsw_pitch - 1.6}]
    set tap(A) [expr {$rsw_x(A) + $x_tap_rsw}]
    set tap(B) [expr {$rsw_x(B) - $x_tap_rsw}]
    rect m1 [expr {$tap(A) - 0.2}] $sense_y [expr {$tap(B) + 0.2}] [expr {$sense_y + 1.0}]
    foreach column {A B} {
        rect m1 [expr {$tap($column) - 0.2}] [expr {$rsw_y + $rsw_half - 0.5}] \
            [expr {$tap($column) + 0.2}] [expr {$sense_y + 0.5}]
    }
    pin_label VSS m1 $tap(A) [expr {$sense_y + 0.5}]

    # Strap the sense VDD rails to the array and close the well between them
    set y_rail [expr {$sense_y + $sense_vdd_y + 0.5}]
    foreach x [list [expr {$center - $sense_width + 0.5}] $center [expr {$center + $sense_width - 0.5}]] {
        rect m1 [expr {$x - 0.5}] [expr {$y_rail - 0.5}] [expr {$x + 0.5}] [expr {$y_array - 0.8}]
    }
    rect nwell [expr {$center - $sense_width}] [expr {$y_sense_top - 0.5}] \
        [expr {$center + $sense_width}] [expr {$y_array - 1.0}]

    # Label the controls and outputs
    foreach net {SRST SAEN_B} {
        pin_label $net m2 $center [expr {$sense_y + [dict get $sense_track_y $net]}]
    }
    set y_out [expr {$sense_y + [dict get $sense_track_y DOUT]}]
    pin_label Q_REP m3 [expr {$center - $sense_width + 0.15}] $y_out
    pin_label DOUT0 m3 [expr {$center + $sense_width - 0.15}] $y_out
}

if {[catch {
    drc off
    snap internal
    draw_sense
    draw_rsw
    draw_core

    # Write the GDS
    select top cell
    set bbox [box values]
    puts [format "hf_core: %.2f um by %.2f um" [expr {[lindex $bbox 2] - [lindex $bbox 0]}] \
        [expr {[lindex $bbox 3] - [lindex $bbox 1]}]]
    file mkdir [file dirname $output]
    gds write $output
    puts "hf_core: wrote $output"
} problem]} {
    puts stderr "hf_core: $problem"
    exit 1
}
quit -noprompt
