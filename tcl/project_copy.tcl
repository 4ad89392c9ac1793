# Copies the parts of the project that a signoff sim run reads, and the built GDS, into a run
# folder, so a script can edit netlists there and leave the product's files alone.
proc copy_project {root copy} {
    file delete -force $copy
    file mkdir $copy
    foreach item {benches spice signoff tcl model scripts Makefile} {
        file copy [file join $root $item] [file join $copy $item]
    }
    file mkdir [file join $copy build]
    file copy [file join $root build gds] [file join $copy build gds]
}
