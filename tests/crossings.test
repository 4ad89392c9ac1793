package require tcltest 2
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts ngspice_run.tcl]

set deck ".lib /kit/cornerMOSlv.lib mos_ff\n.lib /kit/cornerRES.lib res_bcs\n.lib /kit/cornerCAP.lib cap_bcs\n"

test crossings-1 {both passive sections move to the other extreme} -body {
    swap_passives $deck bcs wcs
} -result ".lib /kit/cornerMOSlv.lib mos_ff\n.lib /kit/cornerRES.lib res_wcs\n.lib /kit/cornerCAP.lib cap_wcs\n"

test crossings-2 {the transistor section stays} -body {
    regexp {mos_ff} [swap_passives $deck bcs wcs]
} -result 1

test crossings-3 {a deck already at the target extreme is an error} -body {
    swap_passives $deck wcs bcs
} -returnCodes error -match glob -result "no res_wcs and cap_wcs*"

test crossings-4 {a deck with one section only is an error} -body {
    swap_passives ".lib /kit/cornerRES.lib res_bcs\n" bcs wcs
} -returnCodes error -match glob -result "no res_bcs*"

cleanupTests
