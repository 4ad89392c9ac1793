package require tcltest
namespace import ::tcltest::*
set junction_test_folder [file dirname [file normalize [info script]]]
set junction_case_folder [file join $junction_test_folder cases]
source [file join $junction_test_folder .. tcl drawn_junction.tcl]
source [file join $junction_test_folder .. tcl textfile.tcl]
source [file join $junction_test_folder .. tcl python.tcl]

proc drawn_share {islands devices ad pd} {
    dict create islands $islands devices_per_island $devices ad_um2 $ad pd_um $pd
}

# One island as Magic extracts it: four devices, each with half of the island's drain, and the
# pad on the source side of one of them.
proc island_netlist {ad pd} {
    join [list \
        ".subckt gimclamp_clamp_n PAD VSS" \
        "X0 PAD VSS VSS VSS sg13_lv_nmos ad=$ad pd=$pd as=57f ps=0.68u w=0.3u l=0.5u" \
        "X1 PAD VSS VSS VSS sg13_lv_nmos ad=$ad pd=$pd as=0.102p ps=1.28u w=0.3u l=0.5u" \
        "X2 PAD VSS VSS VSS sg13_lv_nmos ad=$ad pd=$pd as=57f ps=0.68u w=0.3u l=0.5u" \
        "X3 VSS VSS PAD VSS sg13_lv_nmos ad=57f pd=0.68u as=$ad ps=$pd w=0.3u l=0.5u" \
        ".ends gimclamp_clamp_n" \
        ".subckt gimclamp_lna_core GATE SOURCE DRAIN CASCODE VSS" \
        "X7 PAD GATE SOURCE VSS sg13_lv_nmos ad=1p pd=2u as=1p ps=2u w=2.5u l=0.13u" \
        ".ends gimclamp_lna_core"] "\n"
}

set quarter [dict create gimclamp_clamp_n [drawn_share 1 4 0.0435 0.44]]

# PAD SIDE SET TO THE DRAWN SHARE
test drawn_junction-1 {Magic's half of the island goes to the drawn quarter, the other side kept} -body {
    lassign [drawn_junction::scale_pad_side [island_netlist 86.99999f 0.88u] $quarter] text report
    dict with report gimclamp_clamp_n {}
    list {*}[lrange [split $text "\n"] 1 4] [list $devices [format %.4f $area_scale] [format %.4f $perimeter_scale]]
} -result [list \
    "X0 PAD VSS VSS VSS sg13_lv_nmos ad=4.35e-14 pd=4.4e-07 as=57f ps=0.68u w=0.3u l=0.5u" \
    "X1 PAD VSS VSS VSS sg13_lv_nmos ad=4.35e-14 pd=4.4e-07 as=0.102p ps=1.28u w=0.3u l=0.5u" \
    "X2 PAD VSS VSS VSS sg13_lv_nmos ad=4.35e-14 pd=4.4e-07 as=57f ps=0.68u w=0.3u l=0.5u" \
    "X3 VSS VSS PAD VSS sg13_lv_nmos ad=57f pd=0.68u as=4.35e-14 ps=4.4e-07 w=0.3u l=0.5u" \
    {4 0.5000 0.5000}]

test drawn_junction-2 {cells not named are left alone} -body {
    lassign [drawn_junction::scale_pad_side [island_netlist 87f 0.88u] $quarter] text report
    lindex [split $text "\n"] 7
} -result "X7 PAD GATE SOURCE VSS sg13_lv_nmos ad=1p pd=2u as=1p ps=2u w=2.5u l=0.13u"

test drawn_junction-3 {an extraction that gives three times the drawn share is scaled by a third} -body {
    lassign [drawn_junction::scale_pad_side [island_netlist 0.1305p 1.32u] $quarter] text report
    list [lindex [split $text "\n"] 1] \
        [format %.6f [dict get $report gimclamp_clamp_n area_scale]] \
        [format %.6f [dict get $report gimclamp_clamp_n perimeter_scale]]
} -result [list "X0 PAD VSS VSS VSS sg13_lv_nmos ad=4.35e-14 pd=4.4e-07 as=57f ps=0.68u w=0.3u l=0.5u" 0.333333 0.333333]

test drawn_junction-4 {a changed island moves the corrected share with it} -body {
    set wider [dict create gimclamp_clamp_n [drawn_share 1 4 0.0585 0.54]]
    lassign [drawn_junction::scale_pad_side [island_netlist 87f 0.88u] $wider] text report
    list [lindex [split $text "\n"] 4] [format %.4f [dict get $report gimclamp_clamp_n area_scale]]
} -result [list "X3 VSS VSS PAD VSS sg13_lv_nmos ad=57f pd=0.68u as=5.85e-14 ps=5.4e-07 w=0.3u l=0.5u" 0.6724]

# NETLISTS THAT MUST FAIL
test drawn_junction-5 {a named cell that is missing fails} -body {
    drawn_junction::scale_pad_side [island_netlist 87f 0.88u] \
        [dict create gimclamp_clamp_n [drawn_share 1 4 0.0435 0.44] gimclamp_clamp_p [drawn_share 1 4 0.0435 0.44]]
} -returnCodes error -result {drawn_junction: no sg13_lv device found in gimclamp_clamp_p}

test drawn_junction-6 {a device with both ends on the pad fails} -body {
    drawn_junction::scale_pad_side ".subckt c PAD VSS\nX0 PAD VSS PAD VSS sg13_lv_nmos ad=1f pd=1u as=1f ps=1u\n.ends" \
        [dict create c [drawn_share 1 1 0.001 1]]
} -returnCodes error -match glob -result {drawn_junction: a device of c has no single terminal on PAD*}

test drawn_junction-7 {a device without its pad-side area fails} -body {
    drawn_junction::scale_pad_side ".subckt c PAD VSS\nX0 PAD VSS VSS VSS sg13_lv_nmos pd=1u as=1f ps=1u\n.ends" \
        [dict create c [drawn_share 1 1 0.001 1]]
} -returnCodes error -match glob -result {drawn_junction: no ad on a device of c*}

test drawn_junction-8 {extracted shares that disagree among themselves fail} -body {
    set netlist [string map {"X2 PAD VSS VSS VSS sg13_lv_nmos ad=87f" "X2 PAD VSS VSS VSS sg13_lv_nmos ad=57f"} \
                     [island_netlist 87f 0.88u]]
    drawn_junction::scale_pad_side $netlist $quarter
} -returnCodes error -match glob -result {drawn_junction: extracted pad-side shares of gimclamp_clamp_n disagree*}

test drawn_junction-9 {a device count that differs from the drawn gates fails} -body {
    drawn_junction::scale_pad_side [island_netlist 87f 0.88u] [dict create gimclamp_clamp_n [drawn_share 2 4 0.0435 0.44]]
} -returnCodes error -result {drawn_junction: gimclamp_clamp_n extracts as 4 devices against 8 drawn gates}

# DRAWN ISLAND FIGURES
test drawn_junction-10 {the measured figures of both clamps are read} -body {
    set drawn [drawn_junction::read_islands [read_file [file join $junction_case_folder drawn_island_good.txt]] \
                   {gimclamp_clamp_n gimclamp_clamp_p}]
    list [dict get $drawn gimclamp_clamp_p islands] [dict get $drawn gimclamp_clamp_p ad_um2] [dict get $drawn gimclamp_clamp_n pd_um]
} -result {132 0.0435 0.44}

test drawn_junction-11 {a garbled figure fails} -body {
    drawn_junction::read_islands [read_file [file join $junction_case_folder drawn_island_garbled.txt]] \
        {gimclamp_clamp_n gimclamp_clamp_p}
} -returnCodes error -match glob -result {drawn_junction: unreadable island line: gimclamp_clamp_p *}

test drawn_junction-12 {a clamp left out of the figures fails} -body {
    drawn_junction::read_islands [lindex [split [read_file [file join $junction_case_folder drawn_island_good.txt]] "\n"] 0] \
        {gimclamp_clamp_n gimclamp_clamp_p}
} -returnCodes error -result {drawn_junction: no drawn island figures for gimclamp_clamp_p}

test drawn_junction-13 {a figure left out fails} -body {
    drawn_junction::read_islands "gimclamp_clamp_n islands=132 devices_per_island=4 ad_um2=0.0435" gimclamp_clamp_n
} -returnCodes error -result {drawn_junction: no pd_um for gimclamp_clamp_n}

# MEASURED ON A DRAWN WAFFLE
# The measurement needs KLayout's Python module, so these tests run it through the interpreter
# that python_exe names, and fail when it has none. Their GDS goes to a folder of their own under the system's temp.
set junction_scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] drawn_junction_[pid]]
set junction_script [file join $junction_test_folder .. scripts drawn_island.py]

proc measure_case {cell args} {
    file delete -force $::junction_scratch
    file mkdir $::junction_scratch
    exec [python_exe] [file join $::junction_case_folder waffle_island.py] $::junction_scratch {*}$args
    if {$cell ne "gimclamp_clamp_n"} {
        file rename [file join $::junction_scratch gimclamp_clamp_n.gds] [file join $::junction_scratch $cell.gds]
    }
    set status [catch {drawn_junction::measure [python_exe] $::junction_script $::junction_scratch $cell} result]
    file delete -force $::junction_scratch
    if {$status} { error $result }
    dict get $result $cell
}

test drawn_junction-14 {a 3 by 2 waffle with the clamps' 0.44 um hole} -body {
    set figures [measure_case gimclamp_clamp_n 0.44]
    lmap key {islands devices_per_island island_area_um2 island_gate_edge_um island_sti_edge_um ad_um2 pd_um} {
        dict get $figures $key
    }
} -result {6 4 0.174 1.2 0.56 0.0435 0.44}

test drawn_junction-15 {a 0.54 um hole widens the STI edge only} -body {
    set figures [measure_case gimclamp_clamp_n 0.54]
    lmap key {island_area_um2 island_gate_edge_um island_sti_edge_um} { dict get $figures $key }
} -result {0.234 1.2 0.96}

test drawn_junction-16 {a cell without a drain island fails} -body {
    measure_case gimclamp_clamp_n 0.44 open
} -returnCodes error -result {drawn_junction: island measurement failed: drawn_island: gimclamp_clamp_n: no drain island inside a poly ring}

test drawn_junction-17 {islands that differ fail} -body {
    measure_case gimclamp_clamp_n 0.44 uneven
} -returnCodes error -match glob -result {drawn_junction: island measurement failed: drawn_island: gimclamp_clamp_n: drain islands differ*}

test drawn_junction-18 {a cell that is not in its GDS fails} -body {
    measure_case gimclamp_clamp_p 0.44
} -returnCodes error -match glob -result {drawn_junction: island measurement failed: drawn_island: *gimclamp_clamp_p.gds holds no cell gimclamp_clamp_p}

test drawn_junction-19 {a missing GDS fails} -body {
    drawn_junction::measure [python_exe] $junction_script [file join $junction_scratch missing] gimclamp_clamp_n
} -returnCodes error -match glob -result {drawn_junction: island measurement failed: drawn_island: no GDS at *}

test drawn_junction-20 {a garbled GDS fails} -body {
    file mkdir $junction_scratch
    file copy -force [file join $junction_case_folder garbled.txt] [file join $junction_scratch gimclamp_clamp_n.gds]
    set status [catch {drawn_junction::measure [python_exe] $junction_script $junction_scratch gimclamp_clamp_n} message]
    file delete -force $junction_scratch
    list $status [string match {drawn_junction: island measurement failed: drawn_island: *} $message]
} -result {1 1}

cleanupTests
