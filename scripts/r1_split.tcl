#!/usr/bin/env tclsh
# usage: tclsh scripts/r1_split.tcl ?-counts {1 10 105 210}? ?-length_n L? ?-temp T? ?-out DIR?
# Runs esd_pos and esd_neg at tt with both pad clamps split into each device
# count, keeping the total width and junction geometry. The PSP junction goes
# linear above about 1.5 mA an instance, so the pad peak depends on the count.
# Runs outside CI and prints a markdown table of vpad_peak_v.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts ngspice_run.tcl]
set counts {1 10 105 210}
set length_n {}
set temp 27
set out_dir [file join $root build r1_split]
foreach {option value} $argv {
    switch -- $option {
        -counts   { set counts $value }
        -length_n { set length_n $value }
        -temp     { set temp $value }
        -out      { set out_dir [file normalize $value] }
        default   { puts stderr "r1_split: unknown option $option"; exit 2 }
    }
}
if {![info exists env(PDK_ROOT)]} { puts stderr "r1_split: PDK_ROOT is not set"; exit 2 }
set env(PDK) ihp-sg13g2
set models [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]

# DECK
# Kit models at tt, the leaf cells from spice/ with the split clamps in their
# place, then the bench itself with its includes made absolute.
proc write_deck {path bench clamp_dir} {
    global root models temp
    set handle [open [file join $root benches $bench.sp] r]
    set lines [split [read $handle] "\n"]
    close $handle

    set deck [open $path w]
    puts $deck [lindex $lines 0]
    puts $deck ".lib $models/cornerMOSlv.lib mos_tt"
    puts $deck ".lib $models/cornerRES.lib res_typ"
    puts $deck ".lib $models/cornerCAP.lib cap_typ"
    puts $deck ".option seed=1 reltol=1e-4 method=gear"
    puts $deck ".temp $temp"
    puts $deck ".param vdd=1.2"
    foreach cell {bias coil lna_core rail_clamp} {
        puts $deck ".include [file join $root spice gimclamp_$cell.spice]"
    }
    foreach cell {clamp_n clamp_p} {
        puts $deck ".include [file join $clamp_dir gimclamp_$cell.spice]"
    }
    foreach line [lrange $lines 1 end] {
        if {[regexp -nocase {^\.include\s+(\S+)} $line -> file]} {
            set line ".include [file join $root $file]"
        }
        puts $deck $line
    }
    close $deck
}

# RUN
# A missing figure or an ngspice error stops the script, so no table is made
# from a run that failed.
proc run_bench {bench clamp_dir} {
    global env
    set folder [file join $clamp_dir $bench]
    file mkdir $folder
    set init [open [file join $folder .spiceinit] w]
    puts $init "set num_threads=1"
    foreach library {psp103 psp103_nqs r3_cmc mosvar} {
        puts $init "osdi $env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi/$library.osdi"
    }
    close $init
    write_deck [file join $folder run.sp] $bench $clamp_dir
    set log [ngspice_run r1_split $folder]
    set figures [dict create]
    foreach name {vpad_peak_v vgs_m1_peak_v vdd_peak_v} {
        if {![regexp "\n$name\\s*=\\s*(\\S+)" $log -> value] || ![string is double -strict $value]} {
            puts stderr "r1_split: $folder/run.log has no $name"
            exit 1
        }
        dict set figures $name $value
    }
    return $figures
}

# SPLITS
set rows {}
foreach count $counts {
    set clamp_dir [file join $out_dir n$count]
    file mkdir $clamp_dir
    set generate [list tclsh [file join $root tcl gen_clamps.tcl] -islands $count -out $clamp_dir]
    if {$length_n ne ""} { lappend generate -length_n $length_n }
    exec {*}$generate
    set positive [run_bench esd_pos $clamp_dir]
    set negative [run_bench esd_neg $clamp_dir]
    lappend rows [list $count [dict get $positive vpad_peak_v] [dict get $negative vpad_peak_v] \
        [dict get $positive vdd_peak_v]]
}

# TABLE
puts "| devices per clamp | vpad_peak_v, +2 kV (V) | vpad_peak_v, -2 kV (V) | vdd_peak_v, +2 kV (V) |"
puts "|---|---|---|---|"
foreach row $rows {
    lassign $row count positive negative supply
    puts [format "| %d | %.3f | %.3f | %.3f |" $count $positive $negative $supply]
}
