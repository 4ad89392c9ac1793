#!/usr/bin/env tclsh
# usage: tclsh scripts/z1_crossings.tcl ?-benches {rail_clamp_powerup powerup}?
# Runs the power-up benches at fast and slow with signoff sim, then takes each deck again with
# the passives of the other extreme (and at fast also at 1.0 V) and runs it in ngspice with the
# same start-up file. Prints a markdown table of the figures. Outside CI; needs make layout.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts ngspice_run.tcl]
set benches {rail_clamp_powerup powerup}
foreach {option value} $argv {
    switch -- $option {
        -benches { set benches $value }
        default  { puts stderr "z1_crossings: unknown option $option"; exit 2 }
    }
}
set configs [dict create rail_clamp_powerup signoff/gimclamp_rail_clamp.toml powerup signoff/gimclamp.toml]

# CROSSINGS
# corner of the signoff run, passives swapped from and to, supply
set crossings {
    {fast bcs wcs 1.32}
    {fast bcs wcs 1.0}
    {slow wcs bcs 1.0}
}

proc figures {log} {
    set found {}
    foreach line [split $log "\n"] {
        if {[regexp {^\s*([a-z]\w*)\s*=\s*(\S+)\s*$} $line -> name value] && [string is double -strict $value]} {
            lappend found "$name=$value"
        }
    }
    return [join $found ", "]
}

cd $root
set rows {}
foreach bench $benches {
    if {![dict exists $configs $bench]} {
        puts stderr "z1_crossings: no configuration for $bench"
        exit 2
    }
    set config [dict get $configs $bench]
    set out [file join $root build z1_crossings $bench]

    # CORNER RUNS
    # signoff sim exits non-zero when a row is missed, so only a run without figures stops here.
    catch {exec signoff sim $config $bench --corner fast,slow --samples 0 -j 1 --out $out 2>@1} log
    set printed 0
    foreach line [split $log "\n"] {
        if {[regexp "^$bench (fast|slow): (.+)$" $line -> corner values]} {
            lappend rows [list $bench "$corner, signoff's corner" $values]
            incr printed
        }
    }
    if {$printed != 2} {
        puts stderr "z1_crossings: signoff sim of $bench printed figures for $printed of 2 corners:\n$log"
        exit 1
    }

    # PASSIVES AGAINST TRANSISTORS
    foreach crossing $crossings {
        lassign $crossing corner from to vdd
        set source_folder [file join $out spec $bench $corner]
        if {![file exists [file join $source_folder run.sp]]} {
            puts stderr "z1_crossings: signoff left no deck in $source_folder"
            exit 1
        }
        set folder [file join $root build z1_crossings $bench.$corner.$to.$vdd]
        file delete -force $folder
        file copy $source_folder $folder
        set handle [open [file join $folder run.sp] r]
        set deck [read $handle]
        close $handle
        if {[catch {swap_passives $deck $from $to} deck]} {
            puts stderr "z1_crossings: $folder/run.sp: $deck"
            exit 1
        }
        # signoff sets vdd twice, at the top and after the bench, so every such line is changed.
        set supplies [regsub -all -line {^\.param vdd=\S+$} $deck ".param vdd=$vdd" deck]
        if {$supplies == 0} {
            puts stderr "z1_crossings: $folder/run.sp lacks the vdd lines"
            exit 1
        }
        set handle [open [file join $folder run.sp] w]
        puts -nonewline $handle $deck
        close $handle

        set ::env(SPICE_USERINIT_DIR) [file join $out spice]
        set log [ngspice_run z1_crossings $folder]
        set values [figures $log]
        if {$values eq ""} {
            puts stderr "z1_crossings: $folder printed no figure"
            exit 1
        }
        lappend rows [list $bench "$corner transistors, $to passives, $vdd V" $values]
    }
}

# TABLE
puts "| bench | crossing | figures |"
puts "|---|---|---|"
foreach row $rows {
    lassign $row bench crossing values
    puts "| $bench | $crossing | $values |"
}
