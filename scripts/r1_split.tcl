#!/usr/bin/env tclsh
# usage: tclsh scripts/r1_split.tcl ?-counts {1 10 132 264 528}? ?-explicit {528}? ?-temp T? ?-out DIR?
# Runs esd_pos, esd_neg and clampcap at tt with both pad clamps split into each device count,
# keeping the total width and junction geometry of the product clamps. The PSP junction goes
# linear above about 1.5 mA an instance, so the pad peak depends on the count. A count in
# -explicit is also written as that many separate instance lines, to compare with m.
# Runs outside CI and prints a markdown table.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts ngspice_run.tcl]
set counts {1 10 132 264 528}
set explicit {528}
set temp 27
set out_dir [file join $root build r1_split]
foreach {option value} $argv {
    switch -- $option {
        -counts   { set counts $value }
        -explicit { set explicit $value }
        -temp     { set temp $value }
        -out      { set out_dir [file normalize $value] }
        default   { puts stderr "r1_split: unknown option $option"; exit 2 }
    }
}
if {![info exists env(PDK_ROOT)]} { puts stderr "r1_split: PDK_ROOT is not set"; exit 2 }
set env(PDK) ihp-sg13g2
set models [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]

# PRODUCT CLAMPS
# Each clamp is one kit line with m. Its totals are the per-device values times m.
proc read_clamp {cell} {
    global root
    set handle [open [file join $root spice gimclamp_$cell.spice] r]
    set text [read $handle]
    close $handle
    set lines [regexp -all -inline -line {^xm\s.*$} $text]
    if {[llength $lines] != 1} {
        puts stderr "r1_split: gimclamp_$cell.spice must hold exactly one device line"
        exit 1
    }
    set line [lindex $lines 0]
    set clamp [dict create nodes [lrange $line 1 5] header [lindex [split $text "\n"] 0]]
    foreach key {w l ad as pd ps m} {
        if {![regexp "\\m$key=(\[0-9.eE+-\]+)(\[up\]?)" $line -> value unit]} {
            puts stderr "r1_split: gimclamp_$cell.spice has no $key"
            exit 1
        }
        dict set clamp $key $value
        dict set clamp unit_$key $unit
    }
    return $clamp
}

proc split_line {clamp name count with_m} {
    set scale [expr {double([dict get $clamp m])/$count}]
    set line "$name [join [dict get $clamp nodes]]"
    foreach key {w ad as pd ps} {
        append line [format " %s=%.6g%s" $key [expr {[dict get $clamp $key]*$scale}] [dict get $clamp unit_$key]]
    }
    append line " l=[dict get $clamp l][dict get $clamp unit_l]"
    if {$with_m} { append line " m=$count" }
    return $line
}

proc write_clamp {folder cell clamp count explicit} {
    set handle [open [file join $folder gimclamp_$cell.spice] w]
    puts $handle [dict get $clamp header]
    if {$explicit} {
        for {set index 1} {$index <= $count} {incr index} {
            puts $handle [split_line $clamp xm$index $count 0]
        }
    } else {
        puts $handle [split_line $clamp xm $count 1]
    }
    puts $handle ".ends gimclamp_$cell"
    close $handle
}

set clamps [dict create clamp_n [read_clamp clamp_n] clamp_p [read_clamp clamp_p]]

# DECK
# Kit models at tt, the leaf cells from spice/ with the split clamps in their place, then the
# bench itself with its includes made absolute.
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
    foreach cell {bias coil decap lna_core rail_clamp clamp_n_stripe} {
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
# A missing figure or an ngspice error stops the script, so no table is made from a run that
# failed. clampcap's figures come from its post script.
proc run_bench {bench clamp_dir names} {
    global env root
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
    if {$bench eq "clampcap"} {
        set env(SIGNOFF_DIR) $folder
        if {[catch {exec tclsh [file join $root tcl post_clampcap.tcl]} log]} {
            puts stderr "r1_split: post_clampcap failed in $folder: $log"
            exit 1
        }
        set log "\n$log"
    }
    set figures [dict create]
    foreach name $names {
        if {![regexp "\n$name\\s*=\\s*(\\S+)" $log -> value] || ![string is double -strict $value]} {
            puts stderr "r1_split: $folder has no $name"
            exit 1
        }
        dict set figures $name $value
    }
    return $figures
}

# SPLITS
set cases {}
foreach count $counts { lappend cases [list $count 0] }
foreach count $explicit { lappend cases [list $count 1] }

set rows {}
foreach case $cases {
    lassign $case count lines
    set clamp_dir [file join $out_dir [expr {$lines ? "lines$count" : "m$count"}]]
    file mkdir $clamp_dir
    foreach cell {clamp_n clamp_p} {
        write_clamp $clamp_dir $cell [dict get $clamps $cell] $count $lines
    }
    set positive [run_bench esd_pos $clamp_dir {vpad_peak_v vdd_peak_v}]
    set negative [run_bench esd_neg $clamp_dir {vpad_peak_v}]
    set capacitance [run_bench clampcap $clamp_dir {c_pad_ff}]
    lappend rows [list $count [expr {$lines ? "separate lines" : "m=$count"}] \
        [dict get $positive vpad_peak_v] [dict get $negative vpad_peak_v] \
        [dict get $positive vdd_peak_v] [dict get $capacitance c_pad_ff]]
}

# TABLE
puts "| devices per clamp | written as | vpad_peak_v, +2 kV (V) | vpad_peak_v, -2 kV (V) | vdd_peak_v, +2 kV (V) | c_pad_ff (fF) |"
puts "|---|---|---|---|---|---|"
foreach row $rows {
    lassign $row count form positive negative supply pad
    puts [format "| %d | %s | %.4f | %.4f | %.4f | %.2f |" $count $form $positive $negative $supply $pad]
}
