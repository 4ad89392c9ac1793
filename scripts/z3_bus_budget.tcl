# The +2 kV zap at tt and 85 C with the pad wiring and the VDD and VSS buses all at each
# resistance below, and the pad peak's slope against their sum. Each run is made in a copy of
# the project whose netlists carry the values, so the product's netlists keep their estimates.
# The benches are given as arguments, esd_pos and esd_pos_harsh by default.
set root [file normalize [pwd]]
source [file join $root tcl textfile.tcl]
source [file join $root tcl project_copy.tcl]
source [file join $root tcl bus_budget.tcl]

set benches [expr {$argc > 0 ? $argv : {esd_pos esd_pos_harsh}}]
set temperature 85
set resistances {0.1 0.25 0.5}
set buses {
    spice/gimclamp_pad.spice        xrpad
    spice/gimclamp_front_end.spice  xrvdd_bus
    spice/gimclamp_front_end.spice  xrvss_bus
}
set figures {vpad_peak_v vgs_m1_peak_v vclamp_n_peak_v vclamp_p_peak_v vdd_peak_v}

if {![file isdirectory [file join $root build gds]]} { error "z3_bus_budget: build/gds is missing, run make layout first" }

foreach bench $benches {
    set sums {}
    set peaks {}
    set rows {}
    foreach resistance $resistances {

        # PROJECT COPY
        set copy [file join $root build z3_bus_budget $bench r$resistance]
        copy_project $root $copy

        foreach {netlist name} $buses {
            set path [file join $copy $netlist]
            write_file $path [bus_budget::set_resistance [read_file $path] $name $resistance]
        }

        # RUN
        # signoff sim exits non-zero when a row is missed, which a high bus value may do. A
        # run that printed no figures fails in read_figure.
        cd $copy
        catch {exec signoff sim signoff/gimclamp.toml $bench --corner tt --samples 0 -j 1 --at temp=$temperature 2>@1} log
        cd $root
        write_file [file join $copy $bench.log] $log

        set values {}
        foreach figure $figures { lappend values [bus_budget::read_figure $log $bench $figure] }
        set sum [expr {3*$resistance}]
        lappend sums $sum
        lappend peaks [lindex $values 0]
        lappend rows [list $resistance $sum {*}$values]
    }

    # TABLE
    puts "$bench, tt, $temperature C"
    puts ""
    puts "| each bus (ohm) | sum (ohm) | [join $figures { (V) | }] (V) |"
    puts "|---|---|[string repeat ---| [llength $figures]]"
    foreach row $rows {
        set cells [list [lindex $row 0] [format %.2f [lindex $row 1]]]
        foreach value [lrange $row 2 end] { lappend cells [format %.3f $value] }
        puts "| [join $cells { | }] |"
    }
    puts ""
    puts [format "pad peak slope against the sum: %.3f V/ohm" [bus_budget::slope $sums $peaks]]
    puts ""
}
