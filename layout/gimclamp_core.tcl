# SETUP
# GIMCLAMP_BLOCKS picks blocks (default: all) and GIMCLAMP_GDS the output folder (default build/gds).
set root [pwd]
set blocks {clamp_n clamp_p clamp_n_stripe rail_clamp vssrf_clamp lna_core}
if {[info exists env(GIMCLAMP_BLOCKS)] && $env(GIMCLAMP_BLOCKS) ne ""} {
    set blocks $env(GIMCLAMP_BLOCKS)
}
set gds_dir [file join $root build gds]
if {[info exists env(GIMCLAMP_GDS)] && $env(GIMCLAMP_GDS) ne ""} {
    set gds_dir [file normalize $env(GIMCLAMP_GDS)]
}

# Magic writes .mag files of the generated devices into its working folder.
set work_dir [file join $root build layout]
file mkdir $work_dir $gds_dir
cd $work_dir
snap internal

# DRAWING HELPERS
# Coordinates in um.

proc rect {layer x0 y0 x1 y1} {
    box ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

proc pin {name layer x0 y0 x1 y1} {
    box ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
    label $name c $layer
    port make
}

proc device {generator name x y args} {
    box ${x}um ${y}um ${x}um ${y}um
    set use [magic::gencell sg13g2::$generator $name {*}$args]
    return $use
}

proc start_cell {cell} {
    load $cell -silent
    select top cell
    erase *
    delete
    box 0 0 0 0
}

proc finish_cell {cell} {
    global gds_dir
    select top cell
    save $cell
    gds write [file join $gds_dir $cell.gds]
}

# BLOCKS
foreach part {waffle rail_clamp vssrf_clamp lna_core} {
    source [file join $root layout $part.tcl]
}

# MAIN
# Any error leaves Magic with a non-zero exit, so make layout fails.

set failed 0
foreach block $blocks {
    if {[catch {
        start_cell gimclamp_$block
        draw_$block
        finish_cell gimclamp_$block
    } message]} {
        puts stderr "layout: $block: $message"
        set failed 1
    }
}
if {$failed} { exit 1 }
quit -noprompt
