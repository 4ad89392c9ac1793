#!/usr/bin/env tclsh

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts ngspice_run.tcl]
source [file join $root tcl drawn_junction.tcl]
source [file join $root tcl textfile.tcl]
set out_dir [file join $root build x8_waffle_saving]
foreach {option value} $argv {
    switch -- $option {
        -out    { set out_dir [file normalize $value] }
        default { puts stderr "x8_waffle_saving: unknown option $option"; exit 2 }
    }
}
source [file join $root tcl python.tcl]
if {[catch python_exe message]} { puts stderr "x8_waffle_saving: $message"; exit 2 }
foreach cell {gimclamp_clamp_n gimclamp_clamp_p gimclamp_clamp_n_stripe} {
    if {![file exists [file join $root build gds $cell.gds]]} {
        puts stderr "x8_waffle_saving: no build/gds/$cell.gds, run make layout first"
        exit 2
    }
}

# SIGNOFF'S RUN
# signoff exits non-zero for the rows that clampcap misses today, so its verdict is not read.
# Its figures and its run folder must be there.
cd $root
catch {exec signoff sim signoff/gimclamp.toml clampcap --corner tt --samples 0 -j 1 2>@1} signoff_log
set runs [glob -nocomplain -type d [file join $root build signoff gimclamp.sim.clampcap spec clampcap tt*]]
if {[llength $runs] != 1} { puts stderr "x8_waffle_saving: expected one clampcap run at tt, found [llength $runs]"; exit 1 }
set signoff_run [lindex $runs 0]
set spiceinit [file join $root build signoff gimclamp.sim.clampcap spice .spiceinit]
foreach path [list [file join $signoff_run run.sp] [file join $signoff_run cells.spice] $spiceinit] {
    if {![file exists $path]} { puts stderr "x8_waffle_saving: signoff left no $path"; exit 1 }
}
if {![regexp -line {^clampcap tt: .*c_clamp_n_ff=([0-9.eE+-]+),} $signoff_log -> signoff_waffle]} {
    puts stderr "x8_waffle_saving: signoff sim clampcap printed no c_clamp_n_ff: $signoff_log"
    exit 1
}
set extracted [read_file [file join $signoff_run cells.spice]]

# CELL EDITS
proc cell_lines {netlist cell script} {
    set lines {}
    set inside 0
    set seen 0
    foreach line [split $netlist "\n"] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> name]} {
            set inside [expr {$name eq $cell}]
            if {$inside} { set seen 1 }
        } elseif {[regexp -nocase {^\s*\.ends} $line]} {
            set inside 0
        } elseif {$inside} {
            set line [apply $script $line]
            if {$line eq ""} continue
        }
        lappend lines $line
    }
    if {!$seen} { error "no cell $cell in the extracted netlist" }
    join $lines "\n"
}

# Magic writes a cell's wiring as C lines between its ports.
proc remove_wiring {netlist cell} {
    set count 0
    set netlist [cell_lines $netlist $cell {{line} {
        if {[regexp -nocase {^\s*c\S*\s} $line]} { upvar 2 count count; incr count; return "" }
        return $line
    }}]
    if {$count == 0} { error "no wiring capacitor in $cell" }
    return $netlist
}

# The kit computes stripe junctions when as is zero, so a small area stands for none. PSP
# takes the gate edge from the width and the STI edge as PD less the width, and drops an STI
# edge below zero, so the gate-edge junction stays in this variant.
proc remove_pad_junction {netlist cell} {
    set count 0
    set netlist [cell_lines $netlist $cell {{line} {
        if {![regexp -nocase {^\s*x\S*\s+(\S+)\s+\S+\s+(\S+)\s+\S+\s+sg13_lv_[np]mos\s} $line -> drain source]} { return $line }
        upvar 2 count count cell cell
        incr count
        lassign [drawn_junction::pad_keys $line $drain $source $cell] area perimeter
        drawn_junction::value $line $area $cell
        drawn_junction::value $line $perimeter $cell
        drawn_junction::replace [drawn_junction::replace $line $area 1e-21] $perimeter 1e-15
    }}]
    if {$count == 0} { error "no device in $cell" }
    return $netlist
}

# VARIANTS
if {[catch {
    set drawn [drawn_junction::measure [python_exe] [file join $root scripts drawn_island.py] \
                   [file join $root build gds] {gimclamp_clamp_n gimclamp_clamp_p}]
    set cells(extracted) $extracted
    lassign [drawn_junction::scale_pad_side $extracted $drawn] cells(drawn) scales
    set cells(no_wiring) [remove_wiring [remove_wiring $cells(drawn) gimclamp_clamp_n] gimclamp_clamp_n_stripe]
    set cells(no_junction) [remove_pad_junction [remove_pad_junction $cells(no_wiring) gimclamp_clamp_n] gimclamp_clamp_n_stripe]
} message]} {
    puts stderr "x8_waffle_saving: $message"
    exit 1
}

set variants {extracted drawn no_wiring no_junction}
set titles {
    extracted   "extracted, as signoff simulates it"
    drawn       "drawn drain junction on both waffles"
    no_wiring   "drawn junction, clamp_n and stripe wiring removed"
    no_junction "drawn junction, wiring removed, pad-side drain area and STI edge removed"
}
foreach variant $variants {
    set folder [file join $out_dir $variant]
    file delete -force $folder
    file mkdir $folder
    file copy [file join $signoff_run run.sp] [file join $folder run.sp]
    file copy $spiceinit [file join $folder .spiceinit]
    write_file [file join $folder cells.spice] $cells($variant)
    ngspice_run x8_waffle_saving $folder
    set env(SIGNOFF_DIR) $folder
    if {[catch {exec tclsh [file join $root tcl post_clampcap.tcl]} log]} {
        puts stderr "x8_waffle_saving: post_clampcap failed in $folder: $log"
        exit 1
    }
    foreach name {c_pad_ff c_clamp_n_ff c_clamp_n_stripe_ff} {
        if {![regexp "$name\\s*=\\s*(\\S+)" $log -> value] || ![string is double -strict $value]} {
            puts stderr "x8_waffle_saving: $folder has no $name"
            exit 1
        }
        dict set figures $variant $name $value
    }
}

# The unchanged rerun must give signoff's own figure, or the reruns say nothing about it.
set rerun [dict get $figures extracted c_clamp_n_ff]
if {abs($rerun - $signoff_waffle) > 0.01} {
    puts stderr "x8_waffle_saving: the rerun gives $rerun fF for clamp_n against signoff's $signoff_waffle fF"
    exit 1
}

# TABLES
puts "| netlist | c_pad_ff (fF) | c_clamp_n_ff (fF) | c_clamp_n_stripe_ff (fF) | waffle_saving_pct (%) |"
puts "|---|---|---|---|---|"
foreach variant $variants {
    dict with figures $variant {}
    puts [format "| %s | %.2f | %.2f | %.2f | %.1f |" [dict get $titles $variant] $c_pad_ff $c_clamp_n_ff \
              $c_clamp_n_stripe_ff [expr {100.0*($c_clamp_n_stripe_ff - $c_clamp_n_ff)/$c_clamp_n_stripe_ff}]]
}
puts ""

proc waffle {variant} { dict get $::figures $variant c_clamp_n_ff }
proc stripe {variant} { dict get $::figures $variant c_clamp_n_stripe_ff }
set stripe_extracted [stripe extracted]
set wiring_waffle [expr {[waffle drawn] - [waffle no_wiring]}]
set wiring_stripe [expr {[stripe drawn] - [stripe no_wiring]}]
set junction_waffle [expr {[waffle no_wiring] - [waffle no_junction]}]
set junction_stripe [expr {[stripe no_wiring] - [stripe no_junction]}]
set rows [list \
    [list "Magic's doubled drain junction" "" "" [expr {[waffle extracted] - [waffle drawn]}]] \
    [list "clamp wiring" $wiring_waffle $wiring_stripe [expr {$wiring_waffle - $wiring_stripe}]] \
    [list "drain junction, area and STI edge (drawn)" $junction_waffle $junction_stripe \
         [expr {$junction_waffle - $junction_stripe}]] \
    [list "devices without them (overlap, fringe, gate-edge junction)" [waffle no_junction] [stripe no_junction] \
         [expr {[waffle no_junction] - [stripe no_junction]}]]]
puts "| part of the waffle's excess over the stripe | waffle (fF) | stripe (fF) | difference (fF) | of the extracted stripe (%) |"
puts "|---|---|---|---|---|"
set total 0.0
foreach row $rows {
    lassign $row name waffle_part stripe_part difference
    set total [expr {$total + $difference}]
    if {$waffle_part ne ""} {
        set waffle_part [format %.2f $waffle_part]
        set stripe_part [format %.2f $stripe_part]
    }
    puts [format "| %s | %s | %s | %+.2f | %+.1f |" $name $waffle_part $stripe_part $difference [expr {100.0*$difference/$stripe_extracted}]]
}
puts [format "| sum, extracted waffle less extracted stripe | %.2f | %.2f | %+.2f | %+.1f |" \
          [waffle extracted] $stripe_extracted $total [expr {100.0*$total/$stripe_extracted}]]
puts ""

# ISLAND LIMITS
set no_drain [expr {[waffle no_junction] + $wiring_waffle}]
puts [format "drawn junction against the stripe's: %+.1f%%" [expr {100.0*($junction_waffle - $junction_stripe)/$junction_stripe}]]
puts [format "devices alone, drawn junction: waffle %.2f fF, stripe %.2f fF, saving %.1f%%" \
          [waffle no_wiring] [stripe no_wiring] [expr {100.0*([stripe no_wiring] - [waffle no_wiring])/[stripe no_wiring]}]]
puts [format "waffle with no drain area or STI edge, wiring kept: %.2f fF, saving %.1f%% against the extracted stripe" \
          $no_drain [expr {100.0*($stripe_extracted - $no_drain)/$stripe_extracted}]]
foreach cell {gimclamp_clamp_n gimclamp_clamp_p} {
    dict with drawn $cell {}
    puts [format "%s: %d islands of %d devices, island %.4g um2, %.4g um of gate edge and %.4g um of STI edge" \
              $cell $islands $devices_per_island $island_area_um2 $island_gate_edge_um $island_sti_edge_um]
}
