# Pad peaks with every drawn zap path at the kit's high-end contact, via and sheet values.
# The benches run in a copy of the project whose netlists carry those values, so the product's
# netlists keep their typical sums.
set root [file normalize [pwd]]
source [file join $root tcl esd_metal.tcl]
source [file join $root tcl textfile.tcl]
source [file join $root tcl project_copy.tcl]

set benches {esd_pos esd_neg}
set temperature 85
set netlists {spice/gimclamp_pad.spice spice/gimclamp_front_end.spice}
source [file join $root tcl python.tcl]
set python [python_exe]

# DRAWN PATHS
set text [exec $python [file join $root scripts esd_metal.py] [file join $root build gds] clamp_n clamp_p rail_clamp 2>@1]
set segments [esd_metal::read_segments $text]
set typical [esd_metal::paths $segments]
set high [esd_metal::paths $segments max]

# PROJECT COPY
set copy [file join $root build x2_max_resistance]
copy_project $root $copy

foreach netlist $netlists {
    set path [file join $copy $netlist]
    set lines {}
    foreach line [split [read_file $path] "\n"] {
        foreach name [dict keys $high] {
            if {[regexp -nocase "^\\s*$name\\s" $line]} {
                regsub -nocase {r=\S+} $line [format "r=%.4f" [dict get $high $name]] line
            }
        }
        lappend lines $line
    }
    write_file $path [join $lines "\n"]
}

# RUNS
puts "| path | typical (mohm) | high-end (mohm) |"
puts "|---|---|---|"
foreach name [lsort [dict keys $high]] {
    puts [format "| %s | %.1f | %.1f |" $name [expr {1e3*[dict get $typical $name]}] [expr {1e3*[dict get $high $name]}]]
}
cd $copy
foreach bench $benches {
    set log [exec signoff sim signoff/gimclamp.toml $bench --corner tt --samples 0 -j 1 --at temp=$temperature 2>@1]
    set line [lsearch -inline -glob [split $log "\n"] "$bench tt*"]
    if {$line eq ""} { error "x2: no figures from $bench:\n$log" }
    puts $line
}
