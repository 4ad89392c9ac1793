package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [file normalize [info script]]] ..]]
source [file join $root tcl bus_budget.tcl]

set pad_netlist [join {
    ".subckt gimclamp_pad RFIN PAD VDD VSS"
    "xrpad RFIN PAD Rparasitic r=0.25"
    "xrpad_extra PAD x Rparasitic r=0.5"
    "xcpad PAD VSS cparasitic c=10f"
    ".ends gimclamp_pad"} "\n"]

set log [join {
    "esd_pos tt temp=85.0: vpad_peak_v=3.7894, vgs_m1_peak_v=2.1016, vclamp_n_peak_v=3.4264"
    "row esd_positive, met: 3.7894 V (at most 5) at tt temp=85.0"} "\n"]

# NETLIST EDITS
test bus_budget-1 {only the named line gets the new value} -body {
    lrange [split [bus_budget::set_resistance $pad_netlist xrpad 0.1] "\n"] 1 2
} -result {{xrpad RFIN PAD Rparasitic r=0.1} {xrpad_extra PAD x Rparasitic r=0.5}}

test bus_budget-2 {a name that is not in the netlist fails} -body {
    bus_budget::set_resistance $pad_netlist xrvdd_bus 0.1
} -returnCodes error -match glob -result {*appears 0 times}

test bus_budget-3 {a name on two lines fails} -body {
    bus_budget::set_resistance "$pad_netlist\nxrpad a b Rparasitic r=1" xrpad 0.1
} -returnCodes error -match glob -result {*appears 2 times}

test bus_budget-4 {a line without r= fails} -body {
    bus_budget::set_resistance $pad_netlist xcpad 0.1
} -returnCodes error -match glob -result {*no r=}

test bus_budget-5 {a garbled value fails} -body {
    bus_budget::set_resistance $pad_netlist xrpad 0.1ohm
} -returnCodes error -match glob -result {*bad resistance*}

# FIGURES
test bus_budget-6 {a figure is read from its bench's line} -body {
    list [bus_budget::read_figure $log esd_pos vpad_peak_v] [bus_budget::read_figure $log esd_pos vclamp_n_peak_v]
} -result {3.7894 3.4264}

test bus_budget-7 {a missing figure fails} -body {
    bus_budget::read_figure $log esd_pos vdd_peak_v
} -returnCodes error -match glob -result {*printed no vdd_peak_v}

test bus_budget-8 {a log with no line from the bench fails} -body {
    bus_budget::read_figure "error: transient stopped before 3 us" esd_pos vpad_peak_v
} -returnCodes error -match glob -result {*no figures from esd_pos}

test bus_budget-9 {a garbled figure fails} -body {
    bus_budget::read_figure "esd_pos tt temp=85.0: vpad_peak_v=nan" esd_pos vpad_peak_v
} -returnCodes error -match glob -result {*reads 'nan'}

# SLOPE
# y = 3.2 + 0.88 x, read in both orders; a halved or negated slope is far outside the tolerance.
test bus_budget-10 {a known line gives its slope in either order} -body {
    set xs {0.3 0.75 1.5}
    set ys {}
    foreach x $xs { lappend ys [expr {3.2 + 0.88*$x}] }
    list [format %.6f [bus_budget::slope $xs $ys]] \
        [format %.6f [bus_budget::slope [lreverse $xs] [lreverse $ys]]]
} -result {0.880000 0.880000}

test bus_budget-11 {a falling line gives a negative slope} -body {
    format %.4f [bus_budget::slope {0 1 2} {5.0 4.0 3.0}]
} -result {-1.0000}

test bus_budget-12 {one point fails} -body {
    bus_budget::slope {0.3} {3.5}
} -returnCodes error -match glob -result {*two points}

test bus_budget-13 {a missing value fails} -body {
    bus_budget::slope {0.3 0.75 1.5} {3.5 3.9}
} -returnCodes error -match glob -result {*3 x values for 2 y values}

test bus_budget-14 {a garbled value fails} -body {
    bus_budget::slope {0.3 0.75} {3.5 abc}
} -returnCodes error -match glob -result {*not a number}

test bus_budget-15 {equal x values fail} -body {
    bus_budget::slope {0.3 0.3} {3.5 3.6}
} -returnCodes error -match glob -result {*same}

cleanupTests
