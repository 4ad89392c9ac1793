# Netlist edits and figures for the bus budget runs of scripts/z3_bus_budget.tcl.

namespace eval bus_budget {

    # A plain decimal number. Tcl takes nan and inf as doubles, which no figure may be.
    proc is_number {text} {
        regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text
    }

    # Sets r= on the one line that instantiates NAME, and fails if the netlist has none or
    # several.
    proc set_resistance {text name value} {
        if {![is_number $value] || $value <= 0} { error "bus_budget: bad resistance '$value' for $name" }
        set lines [split $text "\n"]
        set found {}
        set index 0
        foreach line $lines {
            if {[regexp -nocase "^\\s*$name\\s" $line]} { lappend found $index }
            incr index
        }
        if {[llength $found] != 1} { error "bus_budget: $name appears [llength $found] times" }
        set index [lindex $found 0]
        set line [lindex $lines $index]
        if {[regsub -nocase {\mr=\S+} $line "r=$value" line] != 1} { error "bus_budget: $name has no r=" }
        join [lreplace $lines $index $index $line] "\n"
    }

    # One figure from the line that signoff sim prints for BENCH.
    proc read_figure {log bench name} {
        if {![regexp -line "^$bench \[^:\]*: (.*)\$" $log -> line]} { error "bus_budget: no figures from $bench" }
        foreach pair [split $line ,] {
            lassign [split [string trim $pair] =] key value
            if {$key ne $name} continue
            if {![is_number $value]} { error "bus_budget: $name reads '$value'" }
            return $value
        }
        error "bus_budget: $bench printed no $name"
    }

    # Least-squares slope of ys against xs.
    proc slope {xs ys} {
        if {[llength $xs] != [llength $ys]} { error "bus_budget: [llength $xs] x values for [llength $ys] y values" }
        if {[llength $xs] < 2} { error "bus_budget: a slope needs two points" }
        foreach x $xs y $ys {
            if {![is_number $x] || ![is_number $y]} { error "bus_budget: point '$x' '$y' is not a number" }
        }
        set count [llength $xs]
        set mean_x [expr {[tcl::mathop::+ {*}$xs] / double($count)}]
        set mean_y [expr {[tcl::mathop::+ {*}$ys] / double($count)}]
        set sxx 0.0
        set sxy 0.0
        foreach x $xs y $ys {
            set sxx [expr {$sxx + ($x - $mean_x)**2}]
            set sxy [expr {$sxy + ($x - $mean_x)*($y - $mean_y)}]
        }
        if {$sxx == 0} { error "bus_budget: every x value is the same" }
        expr {$sxy / $sxx}
    }
}
