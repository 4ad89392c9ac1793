package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [file normalize [info script]]] ..]]
source [file join $root tcl main_job.tcl]

set config {
include = "signoff/x.limits.toml"

[library]
cells = ["a", "b"]

# BENCHES
[[bench]]
name = "sparam"
deck = "benches/sparam.sp"

[[cell]]
name = "not_a_bench"

[[bench]]
name = "model"   # a command bench
command = "tclsh model/model_bench.tcl"

[[spec]]
name = "gain_mismatch"
figure = "sparam.gain_db"
corners = ["slow", "tt"]
samples = 30

[[spec]]
name = "gain"
figure = "sparam.gain_db"
min = 10.0
}

# BENCHES AND MISMATCH ROWS
test main_job-1 {benches in file order, other tables left out} -body {
    main_job::benches $config
} -result {sparam model}

test main_job-2 {a mismatch row runs at each of its corners with its samples} -body {
    main_job::mismatch_runs $config
} -result {{sparam slow 30} {sparam tt 30}}

test main_job-3 {a configuration with no bench fails} -body {
    main_job::benches "\[library\]\ncells = \[\"a\"\]\n"
} -returnCodes error -match glob -result {*lists no bench*}

test main_job-4 {a garbled sample count fails} -body {
    main_job::mismatch_runs "\[\[spec\]\]\nfigure = \"sparam.gain_db\"\ncorners = \[\"slow\"\]\nsamples = thirty\n"
} -returnCodes error -match glob -result {*samples 'thirty'*}

test main_job-5 {a mismatch row without corners fails} -body {
    main_job::mismatch_runs "\[\[spec\]\]\nfigure = \"sparam.gain_db\"\nsamples = 30\n"
} -returnCodes error -match glob -result {*has no corners*}

# TABLES
proc table_file {text} {
    set path [makeFile {} main_job_table.md]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

test main_job-6 {a table with a missed row counts as run} -body {
    main_job::table_ran [table_file "| Row | Limit | Worst |\n|---|---|---|\n| gain | at least 10 | 9.1 | missed |\n"]
} -result 1

test main_job-7 {a row not measured means the bench did not run} -body {
    main_job::table_ran [table_file "| Row | Limit | Worst |\n|---|---|---|\n| gain | at least 10 |  | not measured |\n"]
} -result 0

test main_job-8 {a missing or garbled table means the bench did not run} -body {
    list [main_job::table_ran [file join [temporaryDirectory] no_such_table.md]] \
        [main_job::table_ran [table_file "ngspice: Error\n"]]
} -result {0 0}

cleanupTests
