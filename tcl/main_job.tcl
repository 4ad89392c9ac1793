# BENCH LIST
# Reads the flat [[bench]] and [[spec]] tables of a signoff configuration, as far as the main
# job needs them: every bench's name, and every row run over mismatch samples.

namespace eval main_job {}

# Each [[NAME]] table as a dict of its keys, in file order. Only one-line values are kept.
proc main_job::tables {text kind} {
    set tables {}
    set inside 0
    foreach line [split $text "\n"] {
        set line [string trim $line]
        if {[regexp {^\[} $line]} {
            if {$inside} { lappend tables $current }
            set inside [expr {$line eq "\[\[$kind\]\]"}]
            set current [dict create]
            continue
        }
        if {!$inside || [regexp {^(#|$)} $line]} { continue }
        if {[regexp {^([a-z_]+)\s*=\s*(.*)$} $line -> key value]} {
            dict set current $key [main_job::value $value]
        }
    }
    if {$inside} { lappend tables $current }
    return $tables
}

# A string, a number or a list of strings, with any comment after it dropped.
proc main_job::value {text} {
    set text [string trim $text]
    if {[regexp {^"([^"]*)"} $text -> string]} { return $string }
    if {[regexp {^\[([^\]]*)\]} $text -> items]} {
        set list {}
        foreach item [split $items ,] {
            set item [string trim $item]
            if {$item eq ""} { continue }
            if {![regexp {^"([^"]*)"$} $item -> string]} { set string $item }
            lappend list $string
        }
        return $list
    }
    regsub {\s*#.*$} $text {} text
    return $text
}

proc main_job::benches {text} {
    set names {}
    foreach bench [main_job::tables $text bench] {
        if {![dict exists $bench name]} { error "main_job: a \[\[bench\]\] has no name" }
        lappend names [dict get $bench name]
    }
    if {[llength $names] == 0} { error "main_job: the configuration lists no bench" }
    return $names
}

# Each mismatch row as {bench corner samples}, once per bench and corner.
proc main_job::mismatch_runs {text} {
    set runs {}
    foreach spec [main_job::tables $text spec] {
        if {![dict exists $spec samples]} { continue }
        foreach key {figure corners} {
            if {![dict exists $spec $key]} { error "main_job: a mismatch row has no $key" }
        }
        set samples [dict get $spec samples]
        if {![string is integer -strict $samples] || $samples < 1} {
            error "main_job: mismatch row with samples '$samples'"
        }
        if {![regexp {^([a-z0-9_]+)\.} [dict get $spec figure] -> bench]} {
            error "main_job: figure '[dict get $spec figure]' names no bench"
        }
        foreach corner [dict get $spec corners] {
            set run [list $bench $corner $samples]
            if {$run ni $runs} { lappend runs $run }
        }
    }
    return $runs
}

# A bench ran when its table exists and no row of it reads 'not measured'.
proc main_job::table_ran {path} {
    if {![file exists $path]} { return 0 }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    if {![string match "| Row |*" $text]} { return 0 }
    expr {[string first "not measured" $text] < 0}
}
