package require tcltest 2
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl project_copy.tcl]

proc fake_project {folder with_gds} {
    file delete -force $folder
    foreach item {benches spice signoff tcl model scripts} {
        file mkdir [file join $folder $item]
        set handle [open [file join $folder $item file.txt] w]
        puts $handle $item
        close $handle
    }
    set handle [open [file join $folder Makefile] w]
    puts $handle "all:"
    close $handle
    if {$with_gds} {
        file mkdir [file join $folder build gds]
        close [open [file join $folder build gds block.gds] w]
    }
}

set base [file join [temporaryDirectory] project_copy]

test project_copy-1 {the project's parts and the built GDS are copied, and an old copy goes} -body {
    fake_project $base.src 1
    file mkdir $base.dst/stale
    copy_project $base.src $base.dst
    list [file exists $base.dst/spice/file.txt] [file exists $base.dst/Makefile] \
        [file exists $base.dst/build/gds/block.gds] [file exists $base.dst/stale]
} -result {1 1 1 0}

test project_copy-2 {a project without built GDS is an error} -body {
    fake_project $base.src 0
    copy_project $base.src $base.dst
} -returnCodes error -match glob -result "*build*gds*"

file delete -force $base.src $base.dst
cleanupTests
