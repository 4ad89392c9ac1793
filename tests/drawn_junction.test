package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. tcl drawn_junction.tcl]

# DRAIN OR SOURCE ON THE PAD
set netlist [join {
    ".subckt gimclamp_clamp_n PAD VSS"
    "X0 VSS VSS PAD VSS sg13_lv_nmos ad=57f pd=0.68u as=86.99999f ps=0.88u w=0.3u l=0.5u"
    "X1 PAD VSS VSS VSS sg13_lv_nmos ad=86.99999f pd=0.88u as=0.102p ps=1.28u w=0.3u l=0.5u"
    ".ends gimclamp_clamp_n"
    ".subckt gimclamp_lna_core GATE SOURCE DRAIN CASCODE VSS"
    "X7 PAD GATE SOURCE VSS sg13_lv_nmos ad=1p pd=2u as=1p ps=2u w=2.5u l=0.13u"
    ".ends gimclamp_lna_core"
} "\n"]

test drawn_junction-1 {the pad side is halved, the other side kept} -body {
    lassign [drawn_junction::halve_pad_side $netlist gimclamp_clamp_n] text counts
    lrange [split $text "\n"] 1 2
} -result [list \
    "X0 VSS VSS PAD VSS sg13_lv_nmos ad=57f pd=0.68u as=4.35e-14 ps=4.4e-07 w=0.3u l=0.5u" \
    "X1 PAD VSS VSS VSS sg13_lv_nmos ad=4.35e-14 pd=4.4e-07 as=0.102p ps=1.28u w=0.3u l=0.5u"]

test drawn_junction-2 {cells not named are left alone, and devices are counted} -body {
    lassign [drawn_junction::halve_pad_side $netlist gimclamp_clamp_n] text counts
    list [lindex [split $text "\n"] 5] $counts
} -result [list "X7 PAD GATE SOURCE VSS sg13_lv_nmos ad=1p pd=2u as=1p ps=2u w=2.5u l=0.13u" {gimclamp_clamp_n 2}]

# INPUTS THAT MUST FAIL
test drawn_junction-3 {a named cell that is missing fails} -body {
    drawn_junction::halve_pad_side $netlist {gimclamp_clamp_n gimclamp_clamp_p}
} -returnCodes error -result {drawn_junction: no sg13_lv device found in gimclamp_clamp_p}

test drawn_junction-4 {a device with both ends on the pad fails} -body {
    drawn_junction::halve_pad_side ".subckt c PAD VSS\nX0 PAD VSS PAD VSS sg13_lv_nmos ad=1f pd=1u as=1f ps=1u\n.ends" c
} -returnCodes error -match glob -result {drawn_junction: a device of c has no single terminal on PAD*}

test drawn_junction-5 {a device without its pad-side area fails} -body {
    drawn_junction::halve_pad_side ".subckt c PAD VSS\nX0 PAD VSS VSS VSS sg13_lv_nmos pd=1u as=1f ps=1u\n.ends" c
} -returnCodes error -match glob -result {drawn_junction: no ad on a device of c*}

cleanupTests
