#!/usr/bin/env tclsh
# Threshold record on the real-number model

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source [file join $root tb lib model_lib.tcl]

set usage "usage: thresh_sweep.tcl OUTPUT_FOLDER ?-reuse-tables?"
if {[llength $argv] < 1 || [llength $argv] > 2 || ([llength $argv] == 2 && [lindex $argv 1] ne "-reuse-tables")} {
    puts stderr $usage
    exit 2
}
set output [file normalize [lindex $argv 0]]
set reuse [expr {[lindex $argv 1] eq "-reuse-tables"}]
set corners {typ slow fast sf fs}
set samples 1000
set seed 20261223
set limit_pct 10.0
set started [clock seconds]
file mkdir $output [file join $output tables] [file join $output icarus]

# Report progress with the time since the start
proc say {text} {
    puts "thresh-sweep: [format %5d [expr {[clock seconds] - $::started}]] s  $text"
    flush stdout
}

# Write a CSV file from a header and rows
proc write_csv {path header rows} {
    set channel [open $path w]
    puts $channel [join $header ,]
    foreach row $rows {
        puts $channel [join $row ,]
    }
    close $channel
}

# Take the five tables from the model testbench, one corner at a time
foreach corner $corners {
    set copy [file join $output tables hf_model_$corner.tbl]
    if {$reuse && [file readable $copy]} {
        say "reusing $copy"
        continue
    }
    say "model testbench at $corner"
    set log [file join $output tables model_$corner.log]
    if {[catch {exec signoff sim signoff/hayfuse.toml model --corner $corner > $log 2>@1} message]} {
        puts stderr "thresh-sweep: the model testbench failed at $corner (see $log): $message"
        exit 1
    }
    file copy -force [file join build signoff hayfuse.sim.model spec model $corner hf_model_$corner.tbl] $copy
}
set tables [dict create]
foreach corner $corners {
    dict set tables $corner [hfmodel::read_table [file join $output tables hf_model_$corner.tbl]]
}
set image [hfmodel::compile [file join $output icarus]]

# Run the model and parse its output, failing on any error
proc model {name args} {
    global image output
    return [hfmodel::parse_run [hfmodel::run_image $image [file join $output icarus $name.log] $args]]
}

# Threshold against code at every corner, in both modes
say "threshold against code at five corners"
set mask [format %x [expr {(1 << 64) - 2}]]
set rows {}
foreach corner $corners {
    set run [model code_$corner +table=[file join $output tables hf_model_$corner.tbl] +sweep_mask=$mask]
    for {set code 1} {$code < 64} {incr code} {
        set curve($corner,$code) [hfmodel::column_threshold [dict get $run sweeps "0 $code"] 0]
    }
    for {set code 1} {$code < 64} {incr code} {
        set margin [expr {(2 * $code) / 3}]
        set ratio ""
        if {$margin > 0} {
            set ratio [format %.4f [expr {$curve($corner,$margin) / $curve($corner,$code)}]]
        }
        lappend rows [list $corner $code [format %.1f $curve($corner,$code)] $margin $ratio]
    }
    say [format "%-4s code 20 %.0f Ohm, code 32 %.0f Ohm, code 63 %.0f Ohm" $corner \
        $curve($corner,20) $curve($corner,32) $curve($corner,63)]
}
write_csv [file join $output threshold_vs_code.csv] {corner code threshold_ohm margin_code margin_ratio} $rows

# Calibrated threshold over the reference's spread, from its lowest to its highest corner value
set references {}
dict for {corner table} $tables {
    lappend references [dict get $table r_ref]
}
set low [tcl::mathfunc::min {*}$references]
set high [tcl::mathfunc::max {*}$references]
say [format "calibration over the reference from %.0f to %.0f Ohm" $low $high]
set rows {}
set spread_misses {}
foreach corner $corners {
    set worst 0.0
    for {set i 0} {$i <= 24} {incr i} {
        set reference [expr {$low + ($high - $low) * $i / 24.0}]
        set name spread_${corner}_$i
        set run [model $name +table=[file join $output tables hf_model_$corner.tbl] +r_ref=$reference +sweep_calibrated]
        set code [lindex [dict get $run codes] 0]
        set status pass
        if {[lindex [dict get $run fails] 0]} {
            set status cal_fail
            set threshold ""
            set error_pct ""
        } else {
            set threshold [hfmodel::column_threshold [dict get $run sweeps "0 $code"] 0]
            set error_pct [hfmodel::percent $threshold $reference]
            set worst [expr {max($worst, abs($error_pct))}]
            if {abs($error_pct) > $limit_pct} {
                set status miss
            }
            set threshold [format %.1f $threshold]
            set error_pct [format %.3f $error_pct]
        }
        if {$status ne "pass"} {
            lappend spread_misses "$corner at [format %.0f $reference] Ohm ($status)"
        }
        lappend rows [list $corner [format %.1f $reference] $code $threshold $error_pct $status]
    }
    say [format "%-4s worst calibrated error %.2f%% over the spread" $corner $worst]
}
write_csv [file join $output reference_spread.csv] {corner r_ref_ohm code threshold_ohm err_pct status} $rows

# Calibrate on one corner's table, move to another's and recalibrate there, for every pair
say "recalibration between every pair of corner tables"
set rows {}
set recal_misses {}
set befores {}
set afters {}
foreach from $corners {
    foreach to $corners {
        if {$from eq $to} {
            continue
        }
        set run [model recal_${from}_$to +table=[file join $output tables hf_model_$from.tbl] \
            +far_table=[file join $output tables hf_model_$to.tbl]]
        set reference [dict get $tables $to r_ref]
        set code [lindex [dict get $run codes] 0]
        set before [hfmodel::column_threshold [dict get $run sweeps "0 $code before"] 0]
        set before_pct [hfmodel::percent $before $reference]
        lappend befores $before_pct
        set recal_code [lindex [dict get $run recal_codes] 0]
        set status pass
        if {[lindex [dict get $run recal_fails] 0]} {
            set status cal_fail
            set after ""
            set after_pct ""
        } else {
            set after [hfmodel::column_threshold [dict get $run sweeps "0 $recal_code after"] 0]
            set after_pct [hfmodel::percent $after $reference]
            lappend afters $after_pct
            if {abs($after_pct) > $limit_pct} {
                set status miss
            }
            set after [format %.1f $after]
            set after_pct [format %.3f $after_pct]
        }
        if {$status ne "pass"} {
            lappend recal_misses "$from to $to, code $recal_code ($status)"
        }
        lappend rows [list $from $to [format %.1f $reference] $code [format %.1f $before] \
            [format %.3f $before_pct] $recal_code $after $after_pct $status]
        say [format "%-4s to %-4s code %2d gives %+.2f%%, recalibrated code %2d gives %s%%" \
            $from $to $code $before_pct $recal_code $after_pct]
    }
}
write_csv [file join $output recalibration.csv] {from_corner to_corner r_ref_ohm code threshold_before_ohm \
    before_err_pct recal_code threshold_after_ohm after_err_pct status} $rows

# Mismatch sigmas of the pull-up bits and the sense trip, from seeded draws on transistors
say "mismatch draws of the pull-up bits and the sense trip at typ"
set typ [dict get $tables typ]
set trip [dict get $typ v_trip]
set vdd [dict get $typ vdd]
set folder [file join $output sigmas]
file mkdir $folder [file join $folder spice]
set models [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
set osdi [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi]
set channel [open [file join $folder spice .spiceinit] w]
puts $channel "set num_threads=1\nset ng_nomodcheck\nset norefvalue"
foreach module {mosvar psp103 psp103_nqs r3_cmc} {
    puts $channel "osdi [file join $osdi $module.osdi]"
}
close $channel
set draws 40
set deck "* mismatch draws of the pull-up bits and the sense trip\n"
append deck ".lib [file join $models cornerMOSlv.lib] mos_tt_mismatch\n"
append deck ".lib [file join $models cornerMOShv.lib] mos_tt_mismatch\n"
append deck ".lib [file join $models cornerRES.lib] res_typ\n"
append deck ".lib [file join $models cornerCAP.lib] cap_typ\n"
append deck ".option seed=$seed\n.temp 27\n"
append deck ".include [file join $root spice hf_pullup.spice]\n.include [file join $root spice hf_sense.spice]\n"
append deck "vdd vdd 0 $vdd\nvs s 0 0\nvlow low 0 0\n"
for {set n 0} {$n < $draws} {incr n} {
    for {set bit 0} {$bit < 6} {incr bit} {
        set gates {}
        for {set k 0} {$k < 6} {incr k} {
            lappend gates [expr {$k == $bit ? "low" : "vdd"}]
        }
        append deck "xpu${bit}_$n vdd p${bit}_$n [join $gates] hf_pullup\nvp${bit}_$n p${bit}_$n 0 $trip\n"
    }
    append deck "xs$n s low low d$n vdd 0 hf_sense\n"
}
append deck ".control\nop\n"
for {set n 0} {$n < $draws} {incr n} {
    for {set bit 0} {$bit < 6} {incr bit} {
        append deck "echo \"draw_current $bit $n \$&i(vp${bit}_$n)\"\n"
    }
}
set outs {}
for {set n 0} {$n < $draws} {incr n} {
    lappend outs v(d$n)
}
append deck "set wr_singlescale\nset wr_vecnames\ndc vs 0 $vdd 0.0005\nwrdata [file join $folder trip.txt] [join $outs]\n.endc\n.end\n"
set channel [open [file join $folder deck.sp] w]
puts $channel $deck
close $channel
set here [pwd]
cd $folder
set env(SPICE_USERINIT_DIR) [file join $folder spice]
set failed [catch {exec ngspice -b deck.sp > run.log 2> run.err} message]
cd $here
foreach name {run.log run.err} {
    set failure [hfmeas::log_file_failure [file join $folder $name]]
    if {$failure ne ""} {
        puts stderr "thresh-sweep: the mismatch run failed: $failure"
        exit 1
    }
}
if {$failed} {
    puts stderr "thresh-sweep: ngspice failed on the mismatch run: $message"
    exit 1
}
set channel [open [file join $folder run.log] r]
set log [read $channel]
close $channel

# Take each bit's relative sigma and the trip's sigma in volts
proc sigma {values} {
    set n [llength $values]
    set mean [expr {[tcl::mathop::+ {*}$values] / double($n)}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    return [list $mean [expr {sqrt($sum / ($n - 1))}]]
}
set lines {}
for {set bit 0} {$bit < 6} {incr bit} {
    set values [regexp -all -inline -line "^draw_current $bit \\d+ (\\S+)\\s*\$" $log]
    set currents {}
    foreach {- value} $values {
        lappend currents $value
    }
    if {[llength $currents] != $draws} {
        puts stderr "thresh-sweep: the mismatch run gave [llength $currents] currents for bit $bit"
        exit 1
    }
    lassign [sigma $currents] mean deviation
    set bit_sigma($bit) [expr {$deviation / $mean}]
    lappend lines [format "bit %d: mean %.4g A, sigma %.3f%%" $bit $mean [expr {100.0 * $bit_sigma($bit)}]]
}
set data [hfmeas::read_wrdata [file join $folder trip.txt]]
set scale [dict get $data [lindex [dict keys $data] 0]]
set trips {}
for {set n 0} {$n < $draws} {incr n} {
    lappend trips [hfmodel::trip_voltage $scale [dict get $data v(d$n)] $vdd]
}
lassign [sigma $trips] mean trip_sigma
lappend lines [format "trip: mean %.4f V, sigma %.2f mV" $mean [expr {1000.0 * $trip_sigma}]]
if {$trip_sigma <= 0.0 || $bit_sigma(0) <= 0.0} {
    puts stderr "thresh-sweep: the draws show no mismatch; the kit's mismatch models did not load"
    exit 1
}
set channel [open [file join $output sigmas.txt] w]
puts $channel "# $draws seeded draws (seed $seed) on transistors at typ, S held at the table's trip"
puts $channel [join $lines "\n"]
close $channel
foreach line $lines {
    say $line
}

# Draw every column's trip offset and bit factors with a fixed seed (Box-Muller)
proc normal {} {
    return [expr {sqrt(-2.0 * log(1.0 - rand())) * cos(2.0 * acos(-1.0) * rand())}]
}
expr {srand($seed)}
set path [file join $output draws.txt]
set channel [open $path w]
for {set s 0} {$s < $samples} {incr s} {
    for {set c 0} {$c < 9} {incr c} {
        set line [list $s $c [format %.6e [expr {$trip_sigma * [normal]}]]]
        for {set bit 0} {$bit < 6} {incr bit} {
            lappend line [format %.6f [expr {1.0 + $bit_sigma($bit) * [normal]}]]
        }
        puts $channel [join $line]
    }
}
close $channel

# Calibrate each sample and read every column's threshold at the code it chose
say "$samples mismatch samples at typ"
set run [model mismatch +table=[file join $output tables hf_model_typ.tbl] +samples=$samples \
    +draws=$path +sweep_calibrated +span=0.15 +step=0.001]
set reference [dict get $typ r_ref]
set rows {}
set misses {}
set worsts {}
for {set s 0} {$s < $samples} {incr s} {
    set code [lindex [dict get $run codes] $s]
    set row [list $s $code]
    set status pass
    if {[lindex [dict get $run fails] $s]} {
        set status cal_fail
        set worst ""
        lappend row {*}[lrepeat 8 ""]
    } else {
        set errors {}
        foreach c {0 1 2 3 4 5 6 7} {
            if {[catch {hfmodel::column_threshold [dict get $run sweeps "$s $code"] $c} threshold]} {
                set status "no_threshold"
                lappend row ""
                continue
            }
            set error_pct [hfmodel::percent $threshold $reference]
            lappend errors $error_pct
            lappend row [format %.3f $error_pct]
        }
        set worst [hfmeas::worst $errors]
        lappend worsts $worst
        if {$status eq "pass" && $worst > $limit_pct} {
            set status miss
        }
        set worst [format %.3f $worst]
    }
    if {$status ne "pass"} {
        lappend misses "sample $s code $code worst $worst% ($status)"
    }
    lappend rows [list {*}$row $worst $status]
}
write_csv [file join $output mismatch.csv] {sample code err0_pct err1_pct err2_pct err3_pct err4_pct err5_pct err6_pct err7_pct worst_pct status} $rows
lassign [sigma $worsts] worst_mean worst_sigma
set worst_max [tcl::mathfunc::max {*}$worsts]
set over15 0
foreach worst $worsts {
    if {$worst > 15.0} {
        incr over15
    }
}

# Plot the record
say "plotting"
set csv [file join $output threshold_vs_code.csv]
set spread [file join $output reference_spread.csv]
set mismatch [file join $output mismatch.csv]
set lines [list "set terminal pngcairo size 1200,900 font ',10'" "set output '[file join $output thresh_sweep.png]'"]
lappend lines "set datafile separator ','" "set grid" "set key top right"
lappend lines "set multiplot layout 2,2 title 'hayfuse real-number model: threshold record'"
lappend lines "set logscale y" "set xlabel 'code'" "set ylabel 'threshold (Ohm)'" "set title 'DC threshold against code'"
set plots {}
foreach corner $corners {
    lappend plots "'$csv' using 2:(stringcolumn(1) eq '$corner' ? \$3 : 1/0) with lines title '$corner'"
}
lappend lines "plot [join $plots {, }]" "unset logscale y"
lappend lines "set ylabel 'margin over normal'" "set title 'Margin-read ratio at each calibrated code'" "set yrange \[1.3:1.7\]" "set xrange \[16:64\]"
set plots {}
foreach corner $corners {
    lappend plots "'$csv' using 2:(stringcolumn(1) eq '$corner' && \$2 > 1 ? \$5 : 1/0) with lines title '$corner'"
}
lappend lines "plot [join $plots {, }], 1.4 with lines dt 2 lc 'black' notitle, 1.6 with lines dt 2 lc 'black' notitle"
lappend lines "set autoscale xy" "set xlabel 'reference (Ohm)'" "set ylabel 'error (%)'" "set title 'Calibrated threshold against the reference'"
set plots {}
foreach corner $corners {
    lappend plots "'$spread' using 2:(stringcolumn(1) eq '$corner' ? \$5 : 1/0) with linespoints title '$corner'"
}
lappend lines "plot [join $plots {, }], -$limit_pct with lines dt 2 lc 'black' notitle"
lappend lines "set xlabel 'worst column error (%)'" "set ylabel 'samples'" "set title '$samples mismatch samples at typ'"
lappend lines "set boxwidth 0.25" "set style fill solid 0.5" "bin(x) = 0.25 * floor(x / 0.25) + 0.125"
lappend lines "plot '$mismatch' every ::1 using (bin(\$11)):(1.0) smooth frequency with boxes notitle"
lappend lines "unset multiplot"
set script [file join $output thresh_sweep.gp]
set channel [open $script w]
puts $channel [join $lines "\n"]
close $channel
if {[catch {exec gnuplot $script 2>@1} message]} {
    puts stderr "thresh-sweep: gnuplot failed: $message"
    exit 1
}

# Summarise, listing every miss
set summary {}
foreach corner $corners {
    set table [dict get $tables $corner]
    set code [hfmodel::table_dc_code $table]
    lappend summary [format "%-4s R_ref %.0f Ohm, DC code %d, threshold at code 32 %.0f Ohm" $corner \
        [dict get $table r_ref] $code $curve($corner,32)]
}
lappend summary [format "reference spread %.0f to %.0f Ohm at five corners: %d of %d calibrations outside %.0f%%" \
    $low $high [llength $spread_misses] [expr {25 * [llength $corners]}] $limit_pct]
foreach miss $spread_misses {
    lappend summary "  miss: $miss"
}
if {[llength $afters]} {
    set after_range [format "%.2f%% to %.2f%%" [tcl::mathfunc::min {*}$afters] [tcl::mathfunc::max {*}$afters]]
} else {
    set after_range "no calibration"
}
lappend summary [format "recalibration over %d pairs of corner tables: %.2f%% to %.2f%% against the new reference before, %s after, %d outside %.0f%%" \
    [llength $befores] [tcl::mathfunc::min {*}$befores] [tcl::mathfunc::max {*}$befores] \
    $after_range [llength $recal_misses] $limit_pct]
foreach miss $recal_misses {
    lappend summary "  miss: $miss"
}
lappend summary [format "mismatch, %d samples at typ: worst column %.2f%% mean, %.2f%% sigma, %.2f%% largest" \
    $samples $worst_mean $worst_sigma $worst_max]
lappend summary [format "  %d samples outside %.0f%%, %d outside 15%%" [llength $misses] $limit_pct $over15]
foreach miss $misses {
    lappend summary "  miss: $miss"
}
lappend summary "took [expr {[clock seconds] - $started}] s; files in $output"
set channel [open [file join $output summary.txt] w]
puts $channel [join $summary "\n"]
close $channel
puts [join $summary "\n"]
