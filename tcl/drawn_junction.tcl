package require Tcl 8.6
package provide drawn_junction 0.2

namespace eval drawn_junction {
    variable figures {islands devices_per_island ad_um2 pd_um}
    variable tolerance 1e-3   ;# relative spread allowed among one cell's extracted shares
}

# DRAWN ISLANDS
# scripts/drawn_island.py prints a line of key=value figures for each cell.
proc drawn_junction::read_islands {text cells} {
    variable figures
    set result {}
    foreach line [split [string trim $text] "\n"] {
        set line [string trim $line]
        if {$line eq ""} continue
        set fields [split [regsub -all {\s+} $line " "] " "]
        set cell [lindex $fields 0]
        set values {}
        foreach field [lrange $fields 1 end] {
            if {![regexp {^([a-z_0-9]+)=(\S+)$} $field -> key value] || ![string is double -strict $value]} {
                error "drawn_junction: unreadable island line: $line"
            }
            dict set values $key $value
        }
        dict set result $cell $values
    }
    foreach cell $cells {
        if {![dict exists $result $cell]} { error "drawn_junction: no drawn island figures for $cell" }
        foreach key $figures {
            if {![dict exists $result $cell $key]} { error "drawn_junction: no $key for $cell" }
            if {!([dict get $result $cell $key] > 0)} { error "drawn_junction: $key of $cell is [dict get $result $cell $key]" }
        }
    }
    return $result
}

# Runs the GDS measurement and reads what it prints.
proc drawn_junction::measure {python script gds_dir cells} {
    if {[catch {exec $python $script $gds_dir {*}$cells 2>@1} output]} {
        regsub {\s*child process exited abnormally$} $output "" output
        error "drawn_junction: island measurement failed: [string trim $output]"
    }
    read_islands $output $cells
}

# PAD JUNCTION OF THE WAFFLE CLAMPS
# Magic gives each of the four devices round a waffle drain island half of the island's drain
# area and perimeter, twice the drawn quarter. Each device's terminal on PAD gets the drawn
# share instead, and the scale from the extracted share is reported for each cell.
proc drawn_junction::scale_pad_side {netlist drawn} {
    variable tolerance
    set cells [dict keys $drawn]
    set lines [split $netlist "\n"]

    # PAD-SIDE DEVICES
    set found {}
    foreach cell $cells { dict set found $cell {} }
    set inside ""
    set index 0
    foreach line $lines {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> name]} {
            set inside [expr {$name in $cells ? $name : ""}]
        } elseif {[regexp -nocase {^\s*\.ends} $line]} {
            set inside ""
        } elseif {$inside ne "" && [regexp -nocase {^\s*x\S*\s+(\S+)\s+\S+\s+(\S+)\s+\S+\s+sg13_lv_[np]mos\s} $line -> drain source]} {
            lassign [pad_keys $line $drain $source $inside] area perimeter
            dict lappend found $inside [list $index $area [value $line $area $inside] $perimeter [value $line $perimeter $inside]]
        }
        incr index
    }

    # SCALES
    set report {}
    foreach cell $cells {
        set devices [dict get $found $cell]
        if {[llength $devices] == 0} { error "drawn_junction: no sg13_lv device found in $cell" }
        set expected [expr {round([dict get $drawn $cell islands]*[dict get $drawn $cell devices_per_island])}]
        if {[llength $devices] != $expected} {
            error "drawn_junction: $cell extracts as [llength $devices] devices against $expected drawn gates"
        }
        lassign [lindex $devices 0] -> -> area_extracted -> perimeter_extracted
        foreach device $devices {
            lassign $device -> -> area -> perimeter
            if {abs($area - $area_extracted) > $tolerance*$area_extracted
                || abs($perimeter - $perimeter_extracted) > $tolerance*$perimeter_extracted} {
                error "drawn_junction: extracted pad-side shares of $cell disagree ($area_extracted m2 and $perimeter_extracted m against $area m2 and $perimeter m)"
            }
        }
        set area_drawn [expr {1e-12*[dict get $drawn $cell ad_um2]}]
        set perimeter_drawn [expr {1e-6*[dict get $drawn $cell pd_um]}]
        foreach device $devices {
            lassign $device line_index area_key -> perimeter_key
            set line [lindex $lines $line_index]
            set line [replace $line $area_key $area_drawn]
            set line [replace $line $perimeter_key $perimeter_drawn]
            lset lines $line_index $line
        }
        dict set report $cell [dict create devices [llength $devices] \
            area_scale [expr {$area_drawn/$area_extracted}] perimeter_scale [expr {$perimeter_drawn/$perimeter_extracted}]]
    }
    list [join $lines "\n"] $report
}

proc drawn_junction::pad_keys {line drain source cell} {
    if {$drain eq "PAD" && $source ne "PAD"} { return {ad pd} }
    if {$source eq "PAD" && $drain ne "PAD"} { return {as ps} }
    error "drawn_junction: a device of $cell has no single terminal on PAD: $line"
}

proc drawn_junction::value {line key cell} {
    if {![regexp -nocase "\\s$key=(\[0-9.eE+-\]+)(\[a-zA-Z\]*)" $line -> number unit]
        || ![string is double -strict $number]} {
        error "drawn_junction: no $key on a device of $cell: $line"
    }
    set scales {"" 1.0 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
    set unit [string tolower $unit]
    if {![dict exists $scales $unit]} { error "drawn_junction: unknown unit on $key of a device of $cell: $line" }
    set result [expr {$number*[dict get $scales $unit]}]
    if {!($result > 0)} { error "drawn_junction: $key of a device of $cell is $result: $line" }
    return $result
}

proc drawn_junction::replace {line key number} {
    regsub -nocase "\\s$key=\\S+" $line " $key=[format %.6g $number]" line
    return $line
}
