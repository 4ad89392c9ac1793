# Draws the gimclamp core in Magic from the kit's device generators and writes one GDS a block.
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/gimclamp_core.tcl
# GIMCLAMP_BLOCKS picks blocks (default: all), GIMCLAMP_GDS the output folder (default build/gds).

set root [pwd]
set blocks {clamp_n clamp_p clamp_n_stripe rail_clamp lna_core}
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

# CLAMP_N

# Coordinates are rounded to the 5 nm grid before Magic sees them.
proc waffle_box {action layer x0 y0 x1 y1} {
    set corners {}
    foreach value [list $x0 $y0 $x1 $y1] { lappend corners [format %.3fum [expr {round($value*200)/200.0}]] }
    box {*}$corners
    $action $layer
}

proc paint_square {layer x y size} {
    set half [expr {$size/2.0}]
    waffle_box paint $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc erase_box {layer x0 y0 x1 y1} {
    waffle_box erase $layer $x0 $y0 $x1 $y1
}

proc waffle_pin {name layer x0 y0 x1 y1} {
    waffle_box paint $layer $x0 $y0 $x1 $y1
    label $name c $layer
    port make
}

proc index_list {first count} {
    set values {}
    for {set index $first} {$index < $first + $count} {incr index} { lappend values $index }
    return $values
}

# Waffle of drain islands. Each island is a crossing of two 0.30 um active strips inside a
# poly ring with a 0.44 um hole, so every ring side is a plain gate over one strip and the
# ring corners lie over field. The rings merge into one poly plate over the field, contacted
# only in a frame round the array. Each drain climbs a via stack to a Metal5 row, and the rows
# meet on a Metal5 spine under a TopMetal1 bar.
proc waffle_geometry {length columns rows source_line} {
    set pitch [expr {0.44 + 2*$length + 0.38}]
    set reach [expr {0.56 + $length}]        ;# island centre to strip end
    set frame [expr {$reach + 0.07}]         ;# inner edge of the poly frame
    dict create length $length columns $columns rows $rows pitch $pitch reach $reach \
        frame $frame frame_outer [expr {$frame + 0.40}] \
        tap_inner [expr {$frame + 0.70}] tap_outer [expr {$frame + 1.30}] source_line $source_line \
        x_last [expr {($columns - 1)*$pitch}] y_last [expr {($rows - 1)*$pitch}]
}

# Poly is painted before the active, so the gates compose into transistors where they cross.
proc waffle_poly {geometry} {
    dict with geometry {}
    set outer $frame_outer
    waffle_box paint poly [expr {-$outer}] [expr {-$outer}] [expr {$x_last + $outer}] [expr {$y_last + $outer}]

    # keep 0.07 um of field between the plate and every strip
    foreach row [index_list 0 $rows] {
        set y [expr {$row*$pitch}]
        erase_box poly [expr {-$frame}] [expr {$y - 0.22}] [expr {$x_last + $frame}] [expr {$y + 0.22}]
    }
    foreach column [index_list 0 $columns] {
        set x [expr {$column*$pitch}]
        erase_box poly [expr {$x - 0.22}] [expr {-$frame}] [expr {$x + 0.22}] [expr {$y_last + $frame}]
    }

    # ring sides
    set inner 0.22
    set outer_ring [expr {0.22 + $length}]
    foreach row [index_list 0 $rows] {
        foreach column [index_list 0 $columns] {
            set x [expr {$column*$pitch}]
            set y [expr {$row*$pitch}]
            waffle_box paint poly [expr {$x + $inner}] [expr {$y - 0.22}] [expr {$x + $outer_ring}] [expr {$y + 0.22}]
            waffle_box paint poly [expr {$x - $outer_ring}] [expr {$y - 0.22}] [expr {$x - $inner}] [expr {$y + 0.22}]
            waffle_box paint poly [expr {$x - 0.22}] [expr {$y + $inner}] [expr {$x + 0.22}] [expr {$y + $outer_ring}]
            waffle_box paint poly [expr {$x - 0.22}] [expr {$y - $outer_ring}] [expr {$x + 0.22}] [expr {$y - $inner}]
        }
    }

    # frame contacts, one in every field gap
    set middle [expr {($frame + $frame_outer)/2}]
    foreach column [index_list 0 [expr {$columns - 1}]] {
        set x [expr {($column + 0.5)*$pitch}]
        paint_square pc $x [expr {-$middle}] 0.16
        paint_square pc $x [expr {$y_last + $middle}] 0.16
    }
    foreach row [index_list 0 [expr {$rows - 1}]] {
        set y [expr {($row + 0.5)*$pitch}]
        paint_square pc [expr {-$middle}] $y 0.16
        paint_square pc [expr {$x_last + $middle}] $y 0.16
    }
}

proc waffle_active {geometry diffusion contact} {
    dict with geometry {}
    foreach row [index_list 0 $rows] {
        set y [expr {$row*$pitch}]
        waffle_box paint $diffusion [expr {-$reach}] [expr {$y - 0.15}] [expr {$x_last + $reach}] [expr {$y + 0.15}]
    }
    foreach column [index_list 0 $columns] {
        set x [expr {$column*$pitch}]
        waffle_box paint $diffusion [expr {$x - 0.15}] [expr {-$reach}] [expr {$x + 0.15}] [expr {$y_last + $reach}]
    }

    # source contacts midway between rings, and at both ends of every strip
    set end [expr {0.41 + $length}]
    foreach row [index_list 0 $rows] {
        set y [expr {$row*$pitch}]
        set points [list [expr {-$end}] [expr {$x_last + $end}]]
        foreach column [index_list 0 [expr {$columns - 1}]] { lappend points [expr {($column + 0.5)*$pitch}] }
        foreach x $points { paint_square $contact $x $y 0.16 }
    }
    foreach column [index_list 0 $columns] {
        set x [expr {$column*$pitch}]
        set points [list [expr {-$end}] [expr {$y_last + $end}]]
        foreach row [index_list 0 [expr {$rows - 1}]] { lappend points [expr {($row + 0.5)*$pitch}] }
        foreach y $points { paint_square $contact $x $y 0.16 }
    }
}

# Substrate or well tap ring outside the poly frame, under the source mesh.
proc waffle_tap_ring {geometry diffusion contact} {
    dict with geometry {}
    set inner $tap_inner
    set outer $tap_outer
    set x0 [expr {-$outer}]
    set y0 [expr {-$outer}]
    set x1 [expr {$x_last + $outer}]
    set y1 [expr {$y_last + $outer}]
    waffle_box paint $diffusion $x0 $y0 $x1 [expr {-$inner}]
    waffle_box paint $diffusion $x0 [expr {$y_last + $inner}] $x1 $y1
    waffle_box paint $diffusion $x0 $y0 [expr {-$inner}] $y1
    waffle_box paint $diffusion [expr {$x_last + $inner}] $y0 $x1 $y1

    set middle [expr {($inner + $outer)/2}]
    set count_x [expr {int(($x_last + 2*$middle)/0.5)}]
    set count_y [expr {int(($y_last + 2*$middle)/0.5)}]
    set step_x [expr {($x_last + 2*$middle)/$count_x}]
    set step_y [expr {($y_last + 2*$middle)/$count_y}]
    foreach index [index_list 0 [expr {$count_x + 1}]] {
        set x [expr {round((-$middle + $index*$step_x)*100)/100.0}]
        paint_square $contact $x [expr {-$middle}] 0.16
        paint_square $contact $x [expr {$y_last + $middle}] 0.16
    }
    foreach index [index_list 1 [expr {$count_y - 1}]] {
        set y [expr {round((-$middle + $index*$step_y)*100)/100.0}]
        paint_square $contact [expr {-$middle}] $y 0.16
        paint_square $contact [expr {$x_last + $middle}] $y 0.16
    }
    list $x0 $y0 $x1 $y1
}

# Source lines through every row and column of source contacts, midway between drains, and a
# Metal1 ring over the poly frame and the tap. Narrow lines keep the drain stacks far from
# source metal, which sets most of the clamp's wiring capacitance.
proc waffle_source_mesh {geometry} {
    dict with geometry {}
    set x0 [expr {-$tap_outer}]
    set y0 [expr {-$tap_outer}]
    set x1 [expr {$x_last + $tap_outer}]
    set y1 [expr {$y_last + $tap_outer}]

    # the ring takes in the outermost source lines, so no notch is left beside it
    set half [expr {$source_line/2}]
    set inner [expr {$pitch/2 - $half}]
    waffle_box paint metal1 $x0 $y0 $x1 [expr {-$inner}]
    waffle_box paint metal1 $x0 [expr {$y_last + $inner}] $x1 $y1
    waffle_box paint metal1 $x0 $y0 [expr {-$inner}] $y1
    waffle_box paint metal1 [expr {$x_last + $inner}] $y0 $x1 $y1

    foreach column [index_list 0 [expr {$columns - 1}]] {
        set x [expr {($column + 0.5)*$pitch}]
        waffle_box paint metal1 [expr {$x - $half}] [expr {-$inner}] [expr {$x + $half}] [expr {$y_last + $inner}]
    }
    foreach row [index_list 0 [expr {$rows - 1}]] {
        set y [expr {($row + 0.5)*$pitch}]
        waffle_box paint metal1 [expr {-$inner}] [expr {$y - $half}] [expr {$x_last + $inner}] [expr {$y + $half}]
    }
}

# Drain contact, a stack of Via1 to Via4 at the island centre, and a Metal5 row for every
# row of islands.
proc waffle_drains {geometry contact} {
    dict with geometry {}
    foreach row [index_list 0 $rows] {
        set y [expr {$row*$pitch}]
        foreach column [index_list 0 $columns] {
            set x [expr {$column*$pitch}]
            paint_square metal1 $x $y 0.32
            paint_square $contact $x $y 0.16
            foreach via {via1 via2 via3 via4} metal {metal2 metal3 metal4} {
                paint_square $via $x $y 0.20
                if {$metal ne ""} { waffle_box paint $metal [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}] }
            }
        }
        waffle_box paint metal5 -0.30 [expr {$y - 0.30}] [expr {$x_last + $frame_outer + 2.0}] [expr {$y + 0.30}]
    }
}

# Metal5 spine past the frame, TopVia1 along it, and the TopMetal1 bar that carries the pad.
proc waffle_pad_bar {geometry} {
    dict with geometry {}
    set x0 [expr {$x_last + $frame_outer}]
    set x1 [expr {$x0 + 2.0}]
    set y0 [expr {-$frame_outer}]
    set y1 [expr {$y_last + $frame_outer}]
    waffle_box paint metal5 $x0 $y0 $x1 $y1
    waffle_box paint via5 [expr {$x0 + 0.69}] [expr {$y0 + 0.69}] [expr {$x1 - 0.69}] [expr {$y1 - 0.69}]
    waffle_box paint metal6 $x0 $y0 $x1 $y1
    list $x0 $y0 $x1 $y1
}

proc draw_clamp_n {} {
    set geometry [waffle_geometry 0.5 11 12 0.30]
    waffle_poly $geometry
    waffle_active $geometry ndiff ndc
    set tap [waffle_tap_ring $geometry psd psc]
    waffle_source_mesh $geometry
    waffle_drains $geometry ndc
    set bar [waffle_pad_bar $geometry]

    waffle_pin PAD metal6 {*}$bar
    lassign $tap x0 y0 x1 y1
    waffle_pin VSS metal1 $x0 $y0 [expr {$x0 + 0.6}] $y1
}

# CLAMP_P

proc draw_clamp_p {} {
    # Source lines of 0.30 um would add about 8 fF to the pad at this pitch.
    set geometry [waffle_geometry 0.13 11 12 0.16]
    waffle_poly $geometry
    waffle_active $geometry pdiff pdc
    set tap [waffle_tap_ring $geometry nsd nsc]
    waffle_source_mesh $geometry
    waffle_drains $geometry pdc
    set bar [waffle_pad_bar $geometry]

    lassign $tap x0 y0 x1 y1
    waffle_box paint nwell [expr {$x0 - 0.4}] [expr {$y0 - 0.4}] [expr {$x1 + 0.4}] [expr {$y1 + 0.4}]
    waffle_pin PAD metal6 {*}$bar
    waffle_pin VDD metal1 $x0 $y0 [expr {$x0 + 0.6}] $y1
}

# CLAMP_N_STRIPE

# Twenty fingers of 7.92 um at L = 0.5 um with both outer columns on the source. The drains
# climb stacked via columns to Metal5 and a TopMetal1 bar as in the waffles, so the two clamps
# compare with the same pad wiring.
proc draw_clamp_n_stripe {} {
    set fingers 20
    set width 7.92
    set length 0.5
    set inner_column 0.38
    set outer_column 0.34
    set x_end [expr {2*$outer_column + $fingers*$length + ($fingers - 1)*$inner_column}]

    # gates and their strap
    set x $outer_column
    set gate_x {}
    foreach finger [index_list 0 $fingers] {
        lappend gate_x $x
        waffle_box paint poly $x -0.18 [expr {$x + $length}] 8.62
        set x [expr {$x + $length + $inner_column}]
    }
    waffle_box paint poly $outer_column 8.22 [expr {$x_end - $outer_column}] 8.62
    foreach x $gate_x { paint_square pc [expr {$x + $length/2}] 8.42 0.16 }
    waffle_box paint ndiff 0 0 $x_end $width

    # source and drain columns
    set drains {}
    set sources {}
    foreach column [index_list 0 [expr {$fingers + 1}]] {
        if {$column == 0} {
            set centre [expr {$outer_column - 0.19}]
        } elseif {$column == $fingers} {
            set centre [expr {$x_end - $outer_column + 0.19}]
        } else {
            set centre [expr {[lindex $gate_x $column] - $inner_column/2}]
        }
        waffle_box paint ndc [expr {$centre - 0.08}] 0.07 [expr {$centre + 0.08}] [expr {$width - 0.07}]
        if {$column % 2} { lappend drains $centre } else { lappend sources $centre }
    }
    foreach centre $sources {
        waffle_box paint metal1 [expr {$centre - 0.15}] -0.30 [expr {$centre + 0.15}] [expr {$width - 0.02}]
    }
    foreach centre $drains {
        waffle_box paint metal1 [expr {$centre - 0.15}] 0.02 [expr {$centre + 0.15}] [expr {$width - 0.02}]
        foreach via {via1 via2 via3 via4} metal {metal2 metal3 metal4} {
            waffle_box paint $via [expr {$centre - 0.10}] 0.10 [expr {$centre + 0.10}] [expr {$width - 0.10}]
            if {$metal ne ""} {
                waffle_box paint $metal [expr {$centre - 0.15}] 0.05 [expr {$centre + 0.15}] [expr {$width - 0.05}]
            }
        }
        waffle_box paint metal5 [expr {$centre - 0.15}] 0.05 [expr {$centre + 0.15}] 11.8
    }

    # substrate tap ring, with the source bar below and the gate strap above
    set x0 -1.2
    set x1 [expr {$x_end + 1.2}]
    foreach side [list [list $x0 -1.4 $x1 -0.8] [list $x0 9.0 $x1 9.6] \
                      [list $x0 -1.4 -0.6 9.6] [list [expr {$x_end + 0.6}] -1.4 $x1 9.6]] {
        waffle_box paint psd {*}$side
        waffle_box paint metal1 {*}$side
    }
    for {set x [expr {$x0 + 0.3}]} {$x < $x1 - 0.2} {set x [expr {$x + 0.5}]} {
        paint_square psc $x -1.1 0.16
        paint_square psc $x 9.3 0.16
    }
    for {set y -0.6} {$y < 9.0} {set y [expr {$y + 0.5}]} {
        paint_square psc -0.9 $y 0.16
        paint_square psc [expr {$x_end + 0.9}] $y 0.16
    }
    waffle_box paint metal1 $x0 -1.4 $x1 -0.30
    waffle_box paint metal1 $x0 8.22 $x1 9.6

    # pad bar
    waffle_box paint metal5 0 9.8 $x_end 11.8
    waffle_box paint via5 0.69 10.49 [expr {$x_end - 0.69}] 11.11
    waffle_pin PAD metal6 0 9.8 $x_end 11.8
    waffle_pin VSS metal1 $x0 -1.4 [expr {$x0 + 0.6}] 9.6
}

# RAIL_CLAMP
# The kit's MOS generator puts the source and drain columns on Metal2 at a 0.51 um pitch from
# x = 0.51 (drains on the even columns), gate straps above and below the fingers, and a ring
# whose Metal1 runs from -0.08 to 0.51 (nf + 1) + 0.59, all from the device's origin.

proc rail_column_x {x k} {
    return [expr {$x + 0.51 + 0.51 * $k}]
}

proc rail_mos {generator name x y w nf} {
    device $generator $name $x $y w $w l 0.13 nf $nf guard 1 conn_gates 1
}

proc rail_ring_right {x nf} {
    return [expr {$x + 0.51 * ($nf + 1) + 0.59}]
}

# Via2 on the drain (parity 0) or source (parity 1) columns from y0 to y1, joined by a Metal3
# strap that reaches from 1 um left of the ring to 0.8 um right of it.
proc rail_strap {x y nf parity y0 y1} {
    for {set k $parity} {$k <= $nf} {incr k 2} {
        set cx [rail_column_x $x $k]
        rect via2 [expr {$cx - 0.1}] [expr {$y + $y0}] [expr {$cx + 0.1}] [expr {$y + $y1}]
    }
    rect metal3 [expr {$x - 1.0}] [expr {$y + $y0}] [expr {[rail_ring_right $x $nf] + 0.8}] [expr {$y + $y1}]
}

proc rail_via3 {x0 y0 x1 y1} {
    rect metal3 $x0 $y0 $x1 $y1
    rect metal4 $x0 $y0 $x1 $y1
    rect via3 [expr {$x0 + 0.05}] [expr {$y0 + 0.05}] [expr {$x1 - 0.05}] [expr {$y1 - 0.05}]
}

# Metal4 riser from a strap or pad at y_from to a Metal3 track at y_track, with Via3 at both ends.
proc rail_riser {x y_from y_track} {
    set x1 [expr {$x + 0.5}]
    rail_via3 $x [expr {$y_from - 0.25}] $x1 [expr {$y_from + 0.25}]
    rail_via3 $x [expr {$y_track - 0.25}] $x1 [expr {$y_track + 0.25}]
    rect metal4 $x [expr {min($y_from, $y_track) - 0.25}] $x1 [expr {max($y_from, $y_track) + 0.25}]
}

# Gate exit to a Via2 pad
proc rail_gate_pad {x y w y_pad} {
    set x0 [expr {$x + 0.51}]
    set x1 [expr {$x0 + 0.4}]
    rect metal2 $x0 [expr {$y + $w + 0.7}] $x1 [expr {$y_pad + 0.25}]
    rect via2 $x0 [expr {$y_pad - 0.2}] $x1 [expr {$y_pad + 0.2}]
    rect metal3 [expr {$x0 - 0.05}] [expr {$y_pad - 0.25}] [expr {$x1 + 0.05}] [expr {$y_pad + 0.25}]
}

# Via stack from a Metal1 tab on the ring's lower left corner up to Metal4.
proc rail_ring_tap {x y} {
    rect metal1 [expr {$x - 0.9}] [expr {$y - 0.9}] [expr {$x + 0.2}] [expr {$y + 0.1}]
    rect via1 [expr {$x - 0.85}] [expr {$y - 0.85}] [expr {$x - 0.45}] [expr {$y - 0.35}]
    rect via2 [expr {$x - 0.85}] [expr {$y - 0.85}] [expr {$x - 0.45}] [expr {$y - 0.35}]
    rail_via3 [expr {$x - 0.9}] [expr {$y - 0.9}] [expr {$x - 0.4}] [expr {$y - 0.3}]
}

# Via2 on a resistor end, whose Metal2 pad spans 0.07 to 0.43 um across and 0.005 to 0.375 um
# from the end
proc rail_rppd {name x y l} {
    device rppd $name $x $y w 0.5 l $l bar 0 guard 0
}

proc rail_rppd_pad {x y_pad} {
    rect metal2 $x $y_pad [expr {$x + 0.5}] [expr {$y_pad + 0.37}]
    rect via2 [expr {$x + 0.07}] $y_pad [expr {$x + 0.43}] [expr {$y_pad + 0.37}]
    rect metal3 [expr {$x - 0.05}] [expr {$y_pad - 0.1}] [expr {$x + 0.55}] [expr {$y_pad + 0.47}]
}

# Plate tap from Metal5 down to a Metal3 track
proc rail_plate_tap {x y y_track} {
    rect metal5 $x $y [expr {$x + 2.0}] [expr {$y + 2.0}]
    rect via4 [expr {$x + 0.6}] [expr {$y + 0.6}] [expr {$x + 1.4}] [expr {$y + 1.4}]
    rect metal4 $x $y [expr {$x + 2.0}] [expr {$y + 2.0}]
    rail_riser [expr {$x + 0.75}] [expr {$y + 0.5}] $y_track
}

proc draw_rail_clamp {} {
    # TRACKS (Metal3, centre lines)
    set gate_track 16.9
    set trigger_track 27.25
    set hold_track 28.45
    set hold_n_track 29.65
    set stack_track 30.85
    set vss_track 32.3
    set vdd_track 34.1

    # CLAMP NMOS
    # 200 fingers of 10 um, sources on a Metal3 and Metal4 band below, drains above.
    rail_mos sg13_lv_nmos clamp 0 0 10 200
    rail_strap 0 0 200 1 1.0 5.0
    rail_strap 0 0 200 0 6.2 10.2
    foreach layer {metal3 metal4} {
        rect $layer -1.0 -5.0 110.0 5.0
        rect $layer -1.0 6.2 107.0 16.0
    }
    rect via3 0.0 -4.8 103.0 4.8
    rect via3 0.0 6.4 103.0 15.8

    # Substrate tap under the VSS band. The substrate and the rings of every NMOS reach VSS
    # through it.
    box 40.0um -3.5um 60.0um -2.5um
    paint psubdiff
    rect psc 40.2 -3.3 59.8 -2.7
    rect via1 40.2 -3.3 59.8 -2.7
    rect via2 40.2 -3.3 59.8 -2.7

    # Clamp gate up to the gate track. Each riser covers two of the strap's finger tabs, which
    # lie at 0.155 + 0.51 j, to leave no notch beside them.
    foreach finger {19 39 58} {
        set x [expr {0.155 + 0.51 * $finger}]
        rect metal2 $x 10.9 [expr {$x + 0.71}] [expr {$gate_track + 0.25}]
        rect via2 $x [expr {$gate_track - 0.2}] [expr {$x + 0.71}] [expr {$gate_track + 0.2}]
    }
    rect metal3 1.0 [expr {$gate_track - 0.3}] 40.0 [expr {$gate_track + 0.3}]

    # DRIVER ROW
    # name generator x finger_width fingers drain source gate; up or down gives the track's side.
    set row_y 18.5
    set pad_y [expr {$row_y + 7.25}]
    set tracks [dict create gate $gate_track trigger $trigger_track hold $hold_track \
        hold_n $hold_n_track stack $stack_track VSS $vss_track]
    set drivers {
        ptrigger sg13_lv_pmos  2.0 5 8 gate   VDD   trigger
        set      sg13_lv_pmos 10.0 5 2 hold   VDD   trigger
        phold    sg13_lv_pmos 15.0 5 2 gate   VDD   hold_n
        pinv     sg13_lv_pmos 20.0 4 1 hold_n VDD   hold
        ninv     sg13_lv_nmos 26.0 4 1 hold_n VSS   hold
        ntrigger sg13_lv_nmos 31.0 5 2 gate   stack trigger
        nhold    sg13_lv_nmos 36.0 5 2 stack  VSS   hold_n
    }
    foreach {name generator x w nf drain source gate} $drivers {
        rail_mos $generator $name $x $row_y $w $nf
        if {$nf == 1} {
            # A single finger's lower gate strap is under the Metal2 area rule.
            rect metal2 [expr {$x + 0.51}] $row_y [expr {$x + 1.02}] [expr {$row_y + 0.515}]
        }
        set right [rail_ring_right $x $nf]

        # Sources on the lower Metal3 strap, drains on the upper one
        set split [expr {0.725 + ($w - 0.27) / 2.0}]
        rail_strap $x $row_y $nf 1 0.8 [expr {$split - 0.25}]
        rail_strap $x $row_y $nf 0 [expr {$split + 0.25}] [expr {$w + 0.35}]
        set source_y [expr {$row_y + ($split + 0.55) / 2.0}]
        set drain_y [expr {$row_y + ($split + $w + 0.6) / 2.0}]

        if {$source eq "VDD"} {
            # Source and well ring down to the VDD band
            rail_ring_tap $x $row_y
            rect metal4 [expr {$x - 0.9}] 15.5 [expr {$x - 0.4}] [expr {$source_y + 0.25}]
            rail_via3 [expr {$x - 0.9}] [expr {$source_y - 0.25}] [expr {$x - 0.4}] [expr {$source_y + 0.25}]
        } else {
            rail_riser [expr {$x - 0.9}] $source_y [dict get $tracks $source]
        }
        rail_riser [expr {$right + 0.3}] $drain_y [dict get $tracks $drain]

        rail_gate_pad $x $row_y $w $pad_y
        rail_riser [expr {$x + 0.46}] $pad_y [dict get $tracks $gate]
    }

    # RESISTORS
    # Trigger resistor as two 50 um segments and hold resistor as eight of 100 um, in series
    # by Metal2 at alternate ends, so both ends of each lie at the bottom.
    set res_y 40.0
    set top_pad [expr {$res_y + 50.485}]
    rail_rppd trigger_a 112.0 $res_y 50
    rail_rppd trigger_b 114.0 $res_y 50
    rect metal2 112.07 $top_pad 114.43 [expr {$top_pad + 0.37}]
    rail_rppd_pad 112.0 [expr {$res_y + 0.005}]
    rail_riser 112.0 [expr {$res_y + 0.19}] $trigger_track
    rail_rppd_pad 114.0 [expr {$res_y + 0.005}]
    rail_riser 114.0 [expr {$res_y + 0.19}] $vdd_track

    for {set segment 0} {$segment < 8} {incr segment} {
        set x [expr {118.0 + 2.0 * $segment}]
        rail_rppd hold_$segment $x $res_y 100
        if {$segment < 7} {
            if {$segment % 2 == 0} {
                set y_pad [expr {$res_y + 100.485}]
            } else {
                set y_pad [expr {$res_y + 0.005}]
            }
            rect metal2 [expr {$x + 0.07}] $y_pad [expr {$x + 2.43}] [expr {$y_pad + 0.37}]
        }
    }
    rail_rppd_pad 118.0 [expr {$res_y + 0.005}]
    rail_riser 118.0 [expr {$res_y + 0.19}] $hold_track
    rail_rppd_pad 132.0 [expr {$res_y + 0.005}]
    rail_riser 132.0 [expr {$res_y + 0.19}] $vss_track

    # CAPACITORS
    # Hold capacitor as four 30 um plates, trigger capacitor as one of 25 um.
    device cap_cmim hold_cap 170.0 75.0 w 30 l 30 nx 2 ny 2
    rect metal5 138.2 42.9 201.2 106.5
    rect metal6 139.0 42.9 200.4 106.5
    rect metal6 160.0 37.0 162.0 43.5
    rect via5 160.4 37.4 161.6 38.6
    rail_plate_tap 160.0 37.0 $hold_track
    rail_plate_tap 190.0 40.0 $vss_track
    rect metal5 190.0 40.0 192.0 43.5

    device cap_cmim trigger_cap 205.0 43.0 w 25 l 25
    rect metal6 210.0 37.0 212.0 44.5
    rect via5 210.4 37.4 211.6 38.6
    rail_plate_tap 210.0 37.0 $trigger_track
    rect metal5 222.0 40.0 224.0 43.5
    rail_plate_tap 222.0 40.0 $vss_track

    # TRACKS
    foreach {net y x1} [list trigger $trigger_track 226.0 hold $hold_track 163.0 \
            hold_n $hold_n_track 40.0 stack $stack_track 40.0 VSS $vss_track 226.0] {
        rect metal3 -1.5 [expr {$y - 0.3}] $x1 [expr {$y + 0.3}]
    }
    rect metal3 105.0 [expr {$vdd_track - 0.3}] 116.0 [expr {$vdd_track + 0.3}]
    rail_riser 105.5 15.5 $vdd_track

    # VSS track to the VSS band through Metal5
    rect metal5 108.0 -4.5 109.5 [expr {$vss_track + 1.0}]
    rect metal4 108.0 -4.5 109.5 -2.5
    rect via4 108.2 -4.3 109.3 -2.7
    rect metal4 108.0 [expr {$vss_track - 1.0}] 109.5 [expr {$vss_track + 1.0}]
    rect via4 108.2 [expr {$vss_track - 0.8}] 109.3 [expr {$vss_track + 0.8}]
    rail_via3 108.0 [expr {$vss_track - 0.3}] 109.5 [expr {$vss_track + 0.3}]

    # PORTS
    pin VDD metal4 -1.0 6.2 107.0 16.0
    pin VSS metal4 -1.0 -5.0 110.0 5.0
}

# LNA_CORE
# M1 below M2, each one generator device with both ends of every gate contacted. The drain
# and source columns are joined on Metal3 above the generator's Metal2 stubs, alternate
# columns in the upper and lower half of the device, so one Metal3 plate between the two
# devices is the net mid. Metal2 side rails join the upper and lower gate bars.

set lna_finger_pitch 0.51

proc place_mos {name x y width fingers} {
    set use [device sg13_lv_nmos $name $x $y w $width l 0.13 nf $fingers guard 1 conn_gates 1]
    select cell $use
    lassign [box values] x0 y0 x1 y1
    select clear
    list [expr {($x0 + $x1)/2.0}] [expr {($y0 + $y1)/2.0}]
}

proc column_x {center fingers column} {
    global lna_finger_pitch
    expr {$center + ($column - $fingers/2.0)*$lna_finger_pitch}
}

# Joins every other source or drain column (first = 0 or 1) on a Metal3 bar in the upper
# or lower half of the device. Returns the bar.
proc strap_columns {center_x center_y width fingers first half} {
    set reach [expr {$width/2.0 - 0.135}]
    if {$half eq "upper"} {
        set y0 [expr {$center_y + 0.15}]
        set y1 [expr {$center_y + $reach}]
    } else {
        set y0 [expr {$center_y - $reach}]
        set y1 [expr {$center_y - 0.15}]
    }
    for {set column $first} {$column <= $fingers} {incr column 2} {
        set x [column_x $center_x $fingers $column]
        rect via2 [expr {$x - 0.1}] [expr {$y0 + 0.05}] [expr {$x + 0.1}] [expr {$y1 - 0.05}]
    }
    set x0 [expr {[column_x $center_x $fingers 0] - 0.1}]
    set x1 [expr {[column_x $center_x $fingers $fingers] + 0.1}]
    rect metal3 $x0 $y0 $x1 $y1
    list $x0 $y0 $x1 $y1
}

# Extends the upper and lower gate bars and joins them by a Metal2 rail on each side.
# Returns the left rail.
proc gate_rails {center_x center_y width fingers} {
    global lna_finger_pitch
    set half [expr {$fingers/2.0*$lna_finger_pitch}]
    set bar0 [expr {$width/2.0 + 0.12}]
    set bar1 [expr {$width/2.0 + 0.32}]
    foreach side {-1 1} {
        set inner [expr {$center_x + $side*$half}]
        set outer [expr {$center_x + $side*($half + 0.6)}]
        set rail [expr {$center_x + $side*($half + 0.34)}]
        foreach sign {-1 1} {
            set ya [expr {$center_y + $sign*$bar0}]
            set yb [expr {$center_y + $sign*$bar1}]
            rect metal2 [expr {min($inner, $outer)}] [expr {min($ya, $yb)}] [expr {max($inner, $outer)}] [expr {max($ya, $yb)}]
        }
        rect metal2 [expr {min($rail, $outer)}] [expr {$center_y - $bar1}] [expr {max($rail, $outer)}] [expr {$center_y + $bar1}]
    }
    list [expr {$center_x - $half - 0.6}] [expr {$center_y - $bar1}] [expr {$center_x - $half - 0.34}] [expr {$center_y + $bar1}]
}

proc draw_lna_core {} {
    global lna_finger_pitch
    set input_width 2.5
    set cascode_width 3.5
    set fingers 48

    # devices
    lassign [place_mos lna_m1 0 0 $input_width $fingers] x1 y1
    set gap [expr {$input_width/2.0 + $cascode_width/2.0 + 4.6}]
    lassign [place_mos lna_m2 0 $gap $cascode_width $fingers] x2 y2
    if {abs($x1 - $x2) > 0.001} { error "M1 and M2 are not aligned ($x1, $x2)" }

    # source, drain and mid
    lassign [strap_columns $x1 $y1 $input_width $fingers 0 lower] sx0 sy0 sx1 sy1
    lassign [strap_columns $x1 $y1 $input_width $fingers 1 upper] mx0 my0 mx1 my1
    lassign [strap_columns $x2 $y2 $cascode_width $fingers 1 lower] cx0 cy0 cx1 cy1
    lassign [strap_columns $x2 $y2 $cascode_width $fingers 0 upper] dx0 dy0 dx1 dy1
    rect metal3 $mx0 $my0 $mx1 $cy1
    box ${mx0}um ${my1}um ${mx1}um ${cy0}um
    label mid c metal3

    # gates
    lassign [gate_rails $x1 $y1 $input_width $fingers] gx0 gy0 gx1 gy1
    lassign [gate_rails $x2 $y2 $cascode_width $fingers] kx0 ky0 kx1 ky1

    # guard rings joined on Metal1 at both sides
    set half [expr {$fingers/2.0*$lna_finger_pitch}]
    set ring_bottom [expr {$y1 - $input_width/2.0 - 0.74}]
    set ring_top [expr {$y2 + $cascode_width/2.0 + 0.74}]
    foreach side {-1 1} {
        set a [expr {$x1 + $side*($half + 0.43)}]
        set b [expr {$x1 + $side*($half + 0.59)}]
        rect metal1 [expr {min($a, $b)}] $ring_bottom [expr {max($a, $b)}] $ring_top
    }

    # ports, in the schematic's order
    pin GATE metal2 $gx0 $gy0 $gx1 $gy1
    pin SOURCE metal3 $sx0 $sy0 $sx1 $sy1
    pin DRAIN metal3 $dx0 $dy0 $dx1 $dy1
    pin CASCODE metal2 $kx0 $ky0 $kx1 $ky1
    set a [expr {$x1 - $half - 0.59}]
    pin VSS metal1 $a $ring_bottom [expr {$a + 0.16}] $ring_top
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
