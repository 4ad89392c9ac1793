#!/usr/bin/env tclsh
# usage: tclsh scripts/crossings.tcl ?-benches {sparam noise ...}?
# Runs each bench once at the supply and temperature crossings that the three corners leave
# out, and once with the passives at the other extreme from the transistors, and prints a
# markdown table of the figures. Outside CI.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts ngspice_run.tcl]
set benches {sparam noise tran clampcap esd_pos esd_neg ramp}
foreach {option value} $argv {
    switch -- $option {
        -benches { set benches $value }
        default  { puts stderr "crossings: unknown option $option"; exit 2 }
    }
}

# CROSSINGS
# slow process and cold at the high supply, fast process and hot at the low supply
set crossings {
    {slow 1.32 -20}
    {fast 1.0 85}
}

# RUNS
# A bench whose signoff sim fails or prints no figure stops the script.
cd $root
set rows {}
foreach bench $benches {
    foreach crossing $crossings {
        lassign $crossing corner vdd temp
        set at "$vdd V, $temp C"
        set settings [list --at temp=$temp]
        # The ESD decks are unpowered, so only the temperature crosses.
        if {$bench in {esd_pos esd_neg}} {
            set at "unpowered, $temp C"
        } else {
            lappend settings --at vdd=$vdd
        }
        set out [file join build crossings $bench.$corner]
        # signoff sim exits non-zero when a row is missed. The figures still stand, so only a
        # run that prints none stops the script.
        catch {exec signoff sim signoff/gimclamp.toml $bench --corner $corner {*}$settings \
                   --samples 0 -j 2 --out $out 2>@1} log
        set found 0
        foreach line [split $log "\n"] {
            if {[regexp "^$bench \[^:\]+: (.+)$" $line -> figures]} {
                lappend rows [list $bench "$corner, $at" $figures]
                set found 1
            }
        }
        if {!$found} {
            puts stderr "crossings: $bench at $corner $at printed no figure:\n$log"
            exit 1
        }
    }
}

# PASSIVES AGAINST TRANSISTORS
# signoff's corners move transistors and passives together, so the deck of a signoff sim run
# is taken again with the resistor and capacitor sections swapped to the other extreme and
# run in ngspice with the same start-up file and post script.
proc swapped_run {bench corner temp from to} {
    global root env
    set out [file join $root build crossings $bench.$corner.$to]
    catch {exec signoff sim signoff/gimclamp.toml $bench --corner $corner --at temp=$temp \
               --samples 0 -j 2 --out $out 2>@1} log
    set folders [glob -nocomplain -type d [file join $out spec $bench *]]
    if {[llength $folders] == 0 || ![file exists [file join [lindex $folders 0] run.sp]]} {
        puts stderr "crossings: $bench at $corner wrote no deck:\n$log"
        exit 1
    }
    set folder [lindex $folders 0]
    set handle [open [file join $folder run.sp] r]
    set deck [read $handle]
    close $handle
    if {[catch {swap_passives $deck $from $to} deck]} {
        puts stderr "crossings: $folder/run.sp: $deck"
        exit 1
    }
    set handle [open [file join $folder run.sp] w]
    puts -nonewline $handle $deck
    close $handle

    set env(SPICE_USERINIT_DIR) [file join $out spice]
    set env(PDK) ihp-sg13g2
    set log [ngspice_run crossings $folder]
    set post [file join $root tcl post_$bench.tcl]
    if {[file exists $post]} {
        set env(SIGNOFF_DIR) $folder
        set env(SIGNOFF_TEMP) $temp
        if {[catch {exec tclsh $post} more]} {
            puts stderr "crossings: the post script of $bench failed in $folder: $more"
            exit 1
        }
        append log "\n$more"
    }
    set figures {}
    foreach line [split $log "\n"] {
        if {[regexp {^\s*([a-z]\w*)\s*=\s*(\S+)} $line -> name value] && [string is double -strict $value]} {
            lappend figures "$name=$value"
        }
    }
    if {[llength $figures] == 0} {
        puts stderr "crossings: $folder printed no figure"
        exit 1
    }
    return [join $figures ", "]
}

foreach bench $benches {
    if {$bench in {esd_pos esd_neg clampcap}} {
        set cases {{tt 27 typ bcs} {tt 27 typ wcs}}
    } else {
        set cases {{fast 85 bcs wcs} {slow -20 wcs bcs}}
    }
    foreach case $cases {
        lassign $case corner temp from to
        lappend rows [list $bench "$corner transistors, $to passives, $temp C" [swapped_run $bench $corner $temp $from $to]]
    }
}

# TABLE
puts "| bench | crossing | figures |"
puts "|---|---|---|"
foreach row $rows {
    lassign $row bench crossing figures
    puts "| $bench | $crossing | $figures |"
}
