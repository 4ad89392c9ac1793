package require Tcl 8.6
package provide drawn_junction 0.1

namespace eval drawn_junction {}

# PAD JUNCTION OF THE WAFFLE CLAMPS
# Magic gives each of the four devices round a waffle drain island half of the island's drain
# area and perimeter, twice the drawn quarter. In the named cells, every device has exactly one
# terminal on PAD (drain or source), and that terminal's area and perimeter are halved. The
# rest of the netlist is returned as it came.
proc drawn_junction::halve_pad_side {netlist cells} {
    set lines {}
    set inside ""
    array set devices {}
    foreach cell $cells { set devices($cell) 0 }
    foreach line [split $netlist "\n"] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> name]} {
            set inside [expr {$name in $cells ? $name : ""}]
        } elseif {[regexp -nocase {^\s*\.ends} $line]} {
            set inside ""
        } elseif {$inside ne "" && [regexp -nocase {^\s*x\S*\s+(\S+)\s+\S+\s+(\S+)\s+\S+\s+sg13_lv_[np]mos\s} $line -> drain source]} {
            set line [halve_device $line $drain $source $inside]
            incr devices($inside)
        }
        lappend lines $line
    }
    foreach cell $cells {
        if {$devices($cell) == 0} { error "drawn_junction: no sg13_lv device found in $cell" }
    }
    list [join $lines "\n"] [array get devices]
}

proc drawn_junction::halve_device {line drain source cell} {
    if {$drain eq "PAD" && $source ne "PAD"} {
        set area ad; set perimeter pd
    } elseif {$source eq "PAD" && $drain ne "PAD"} {
        set area as; set perimeter ps
    } else {
        error "drawn_junction: a device of $cell has no single terminal on PAD: $line"
    }
    foreach key [list $area $perimeter] {
        if {![regexp -nocase "\\s$key=(\[0-9.eE+-\]+)(\[a-zA-Z\]*)" $line match value unit]} {
            error "drawn_junction: no $key on a device of $cell: $line"
        }
        set scale [dict get {"" 1.0 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3} [string tolower $unit]]
        set halved [format %.6g [expr {0.5*$value*$scale}]]
        set line [string map [list $match " $key=$halved"] $line]
    }
    return $line
}
