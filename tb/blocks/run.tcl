#!/usr/bin/env tclsh
# Block testbench runner
#
# Usage: tclsh tb/blocks/run.tcl DECK CORNER [CORNER ...]
# Runs a block deck from tb/blocks, a sign-off deck from a bench folder of tb/, or a command bench
# (a .tcl file) at each named corner or crossing, in its own folder under
# build/blocks, and prints the figures that it prints. A command bench gets the
# settings that signoff would give it, with the extracted core from build/extracted
# where make pex has written it.

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set kit [file join $env(PDK_ROOT) ihp-sg13g2]
set models [file join $kit libs.tech ngspice models]
source [file join $root tb lib hfmeas.tcl]

# Corners of the sign-off, then the crossings run outside it
# name {process vdd vpp temp res cap}
set corners {
    typ         {tt 1.20 3.30   27 typ typ}
    slow        {ss 1.08 2.97  125 wcs wcs}
    fast        {ff 1.32 3.63  -40 bcs bcs}
    sf          {sf 1.08 3.63  -40 wcs wcs}
    fs          {fs 1.32 2.97  125 bcs bcs}
    fast_hot    {ff 1.32 3.63  125 bcs bcs}
    slow_cold   {ss 1.08 2.97  -40 wcs wcs}
    fast_hot_lv {ff 1.08 2.97  125 bcs bcs}
    ss_bcs      {ss 1.08 2.97  125 bcs bcs}
    ff_wcs      {ff 1.32 3.63  -40 wcs wcs}
    typ_lv      {tt 1.08 3.30   27 typ typ}
    typ_hv      {tt 1.32 3.30   27 typ typ}
    slow_hv     {ss 1.32 2.97  125 wcs wcs}
    fast_lv     {ff 1.08 3.63  -40 bcs bcs}
    sf_hv       {sf 1.32 3.63  -40 wcs wcs}
    fs_lv       {fs 1.08 2.97  125 bcs bcs}
}

set leaves {hf_fuse hf_ref hf_cellfet hf_pre hf_rsw hf_pullup hf_sense hf_psw hf_ls hf_lsb hf_dly hf_slew}

if {[llength $argv] < 2} {
    puts stderr "usage: tclsh tb/blocks/run.tcl DECK CORNER \[CORNER ...\]"
    puts stderr "corners: [dict keys $corners]"
    exit 2
}
set deck [lindex $argv 0]
if {![file exists $deck]} {
    set deck [file join $root tb blocks $deck]
}
if {![file readable $deck]} {
    puts stderr "run: no deck [lindex $argv 0]"
    exit 2
}
set name [file rootname [file tail $deck]]

# Read the deck body once
set channel [open $deck r]
set body [split [read $channel] "\n"]
close $channel
set command [expr {[file extension $deck] eq ".tcl"}]
set extracted [file join $root build extracted hf_core.spice]

set status 0
foreach corner [lrange $argv 1 end] {
    if {![dict exists $corners $corner]} {
        puts stderr "run: unknown corner $corner"
        exit 2
    }
    lassign [dict get $corners $corner] process vdd vpp temp res cap
    set folder [file join $root build blocks $name-$corner]
    file mkdir $folder

    # Write the ngspice start-up file beside the deck
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set num_threads=1"
    puts $channel "set ng_nomodcheck"
    foreach osdi {psp103.osdi psp103_nqs.osdi r3_cmc.osdi mosvar.osdi} {
        puts $channel "osdi [file join $kit libs.tech ngspice osdi $osdi]"
    }
    puts $channel "setcs sourcepath = ( \$sourcepath [file join $kit libs.ref sg13g2_stdcell spice] )"
    close $channel

    # Write the corner's models and the leaf cells
    set header [list "* $corner: $process, $vdd V, $vpp V, $temp C, res $res, cap $cap"]
    lappend header ".lib [file join $models cornerMOSlv.lib] mos_$process"
    lappend header ".lib [file join $models cornerMOShv.lib] mos_$process"
    lappend header ".lib [file join $models cornerRES.lib] res_$res"
    lappend header ".lib [file join $models cornerCAP.lib] cap_$cap"
    lappend header ".lib [file join $models cornerDIO.lib] dio_tt"
    lappend header ".temp $temp"
    lappend header ".param vdd=$vdd vpp=$vpp"
    set cells {}
    foreach leaf $leaves {
        lappend cells ".include [file join $root spice $leaf.spice]"
    }
    if {[file readable $extracted]} {
        lappend cells ".include $extracted"
    } else {
        lappend cells ".include [file join $root spice hf_core.spice]"
    }
    if {[string first sg13g2_stdcell.spice [join $body]] < 0} {
        lappend cells ".include sg13g2_stdcell.spice"
    }

    puts "== $name at $corner ($folder)"
    set here [pwd]
    if {$command} {
        # Hand a command bench its settings
        set channel [open [file join $folder header.spice] w]
        puts $channel [join $header "\n"]
        close $channel
        # Copy the cells in whole, as signoff does, so the bench can find each subcircuit
        set channel [open [file join $folder cells.spice] w]
        foreach line $cells {
            if {[regexp {^\.include (/\S+)$} $line -> path]} {
                set source [open $path r]
                puts $channel [read $source]
                close $source
            } else {
                puts $channel $line
            }
        }
        close $channel
        array set saved [array get env]
        set env(SIGNOFF_DIR) $folder
        set env(SIGNOFF_CORNER) $corner
        set env(SIGNOFF_PROCESS) $process
        set env(SIGNOFF_VDD) $vdd
        set env(SIGNOFF_VPP) $vpp
        set env(SIGNOFF_TEMP) $temp
        set env(SIGNOFF_SEED) 1
        set env(SIGNOFF_HEADER) [file join $folder header.spice]
        set env(SIGNOFF_NETLIST) [file join $folder cells.spice]
        set env(HOME) $folder
        cd $root
        set failed [catch {exec tclsh $deck > [file join $folder run.log] 2>@1}]
        array unset env SIGNOFF_*
        array set env [array get saved]
    } else {
        # Write the deck: title, corner models, leaf cells, then the body
        set lines [concat [list [lindex $body 0]] $header $cells]
        foreach line [lrange $body 1 end] {
            if {[regexp {^\.include \$ROOT/(\S+)$} $line -> path]} {
                # Inline a level of the project, so a $ROOT inside it is expanded too
                set source [open [file join $root $path] r]
                set text [read $source]
                close $source
                lappend lines "* $path" [string map [list {$ROOT/build/rtl/hf_ctrl.vvp} hf_ctrl.vvp {$ROOT} $root] $text]
            } else {
                lappend lines [string map [list {$ROOT} $root] $line]
            }
        }
        # Copy the controller image under a bare name, because ngspice lower-cases quoted paths
        if {[string first hf_ctrl.vvp [join $lines]] >= 0} {
            file copy -force [file join $root build rtl hf_ctrl.vvp] [file join $folder hf_ctrl.vvp]
        }
        set channel [open [file join $folder run.sp] w]
        puts $channel [join $lines "\n"]
        close $channel
        cd $folder
        set failed [catch {exec ngspice -b run.sp > run.log 2>@1}]
    }
    cd $here
    set channel [open [file join $folder run.log] r]
    set log [read $channel]
    close $channel
    set voiding [hfmeas::log_failure $log]
    if {$voiding ne ""} {
        puts "  voided by: $voiding"
        set failed 1
    }
    foreach line [split $log "\n"] {
        if {[regexp {^\s*\w+\s+=\s+\S} $line] || [regexp -nocase {error|failed|too small|aborted} $line]} {
            puts "  [string trim $line]"
        }
    }
    if {$failed} {
        puts "  ngspice exited with an error"
        set status 1
    }
}
exit $status
