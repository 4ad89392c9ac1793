#!/usr/bin/env tclsh
# usage: tclsh scripts/main_job.tcl ?-config signoff/gimclamp.toml? ?-jobs N?
# Runs every bench of the configuration at tt, then each mismatch row at its own corner with
# its samples, and prints every table whatever a row does. Exits non-zero only when a bench
# could not run.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl main_job.tcl]
source [file join $root tcl textfile.tcl]

set config signoff/gimclamp.toml
set jobs 4
foreach {option value} $argv {
    switch -- $option {
        -config { set config $value }
        -jobs   { set jobs $value }
        default { puts stderr "main_job: unknown option $option"; exit 2 }
    }
}
cd $root

# RUNS
set text [read_file $config]
foreach {line included} [regexp -all -inline -line {^include\s*=\s*"([^"]+)"} $text] {
    append text "\n[read_file $included]"
}
set runs {}
foreach bench [main_job::benches $text] { lappend runs [list $bench tt 0] }
lappend runs {*}[main_job::mismatch_runs $text]

set name [file rootname [file tail $config]]
set missing {}
foreach run $runs {
    lassign $run bench corner samples
    puts "== $bench at $corner[expr {$samples > 0 ? ", $samples samples" : ""}]"
    flush stdout
    set command [list signoff sim $config $bench --corner $corner --samples $samples -j $jobs]
    catch {exec {*}$command >@stdout 2>@stderr}
    set table [file join build signoff $name.sim.$bench spec table.md]
    if {[main_job::table_ran $table]} {
        puts [read_file $table]
    } else {
        puts "main_job: $bench at $corner did not run"
        lappend missing "$bench ($corner)"
    }
}

if {[llength $missing] > 0} {
    puts "main_job: benches that did not run: [join $missing {, }]"
    exit 1
}
puts "main_job: [llength $runs] runs, every bench ran; the rows are in the tables above"
