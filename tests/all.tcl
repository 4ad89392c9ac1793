package require Tcl 8.6
package require tcltest

namespace eval ::suite {
    # KNOWN MISSES
    # Tests that fail today and stay in the suite. Their failures are printed and counted,
    # and do not fail the run. Remove a name once its test passes.
    variable known_misses {}

    variable folder [file dirname [file normalize [info script]]]
    variable passed 0
    variable failed 0
    variable skipped 0
    variable failed_names {}
}

# COUNT EVERY TEST BY NAME
# tcltest resets its totals at the end of each file, so each call is counted here.

rename ::tcltest::test ::tcltest::CountedTest
proc ::tcltest::test {name args} {
    array set before [array get ::tcltest::numTests]
    catch {uplevel 1 [list ::tcltest::CountedTest $name {*}$args]} result options
    if {$::tcltest::numTests(Failed) > $before(Failed)} {
        incr ::suite::failed
        lappend ::suite::failed_names $name
    } elseif {$::tcltest::numTests(Skipped) > $before(Skipped)} {
        incr ::suite::skipped
    } elseif {$::tcltest::numTests(Passed) > $before(Passed)} {
        incr ::suite::passed
    }
    return -options $options $result
}

# RUN EVERY TEST FILE

namespace eval ::suite {
    set files [lsort [glob -nocomplain -directory $folder *.test]]
    if {[llength $files] == 0} {
        puts "no test files in $folder"
        incr failed
        lappend failed_names "(no test files)"
    }
    foreach path $files {
        if {[catch {uplevel #0 [list source $path]} message]} {
            puts "[file tail $path] stopped: $message"
            incr failed
            lappend failed_names [file tail $path]
        }
    }
}

# VERDICT

namespace eval ::suite {
    set unexpected {}
    foreach name $failed_names {
        if {$name in $known_misses} {
            puts "known miss: $name"
        } else {
            lappend unexpected $name
        }
    }
    foreach name $known_misses {
        if {$name ni $failed_names} { puts "note: known miss $name did not fail" }
    }
    if {$passed + $failed == 0} {
        puts "no test ran"
        lappend unexpected "(none ran)"
    }

    puts "$passed passed, $failed failed, $skipped skipped"
    exit [expr {[llength $unexpected] > 0}]
}
