# WAFFLE HELPERS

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

# Four sides of a frame between an inner and an outer rectangle, both given as x0 y0 x1 y1.
proc frame_sides {inner outer} {
    lassign $inner ix0 iy0 ix1 iy1
    lassign $outer ox0 oy0 ox1 oy1
    list [list $ox0 $oy0 $ox1 $iy0] [list $ox0 $iy1 $ox1 $oy1] \
         [list $ox0 $iy0 $ix0 $iy1] [list $ix1 $iy0 $ox1 $iy1]
}

# WAFFLE GEOMETRY

# Each drain island is a crossing of two 0.30 um active strips inside a poly ring with a
# 0.44 um hole, so every ring side is a plain gate over one strip and the ring corners lie
# over field. The rings merge into one poly plate over the field, contacted only in a frame
# round the array.
proc waffle_geometry {length columns rows source_line} {
    set pitch [expr {0.44 + 2*$length + 0.38}]
    set reach [expr {0.56 + $length}]        ;# island centre to strip end
    set frame [expr {$reach + 0.07}]         ;# inner edge of the poly frame
    set frame_outer [expr {$frame + 0.40}]
    dict create length $length columns $columns rows $rows pitch $pitch reach $reach \
        frame $frame frame_outer $frame_outer \
        tap_inner [expr {$frame + 0.70}] tap_outer [expr {$frame + 1.30}] \
        ring_outer [expr {$frame_outer + 2.60}] source_line $source_line \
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

# Substrate or well tap ring outside the poly frame, under the source ring.
proc waffle_tap_ring {geometry diffusion contact} {
    dict with geometry {}
    set inner $tap_inner
    set outer $tap_outer
    foreach side [frame_sides [list [expr {-$inner}] [expr {-$inner}] [expr {$x_last + $inner}] [expr {$y_last + $inner}]] \
                              [list [expr {-$outer}] [expr {-$outer}] [expr {$x_last + $outer}] [expr {$y_last + $outer}]]] {
        waffle_box paint $diffusion {*}$side
    }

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
}

# SOURCE MESH AND RING

# Source lines run through every row and column of source contacts, midway between drains,
# into a Metal1 ring that takes in the outermost lines. The ring climbs to Metal5 through a
# via field along every side, and its Metal5 is the block's rail pin on all four sides.
proc waffle_source {geometry rail} {
    dict with geometry {}
    set half [expr {$source_line/2}]
    set inner [expr {$pitch/2 - $half}]
    set outer [list [expr {-$ring_outer}] [expr {-$ring_outer}] [expr {$x_last + $ring_outer}] [expr {$y_last + $ring_outer}]]
    foreach side [frame_sides [list [expr {-$inner}] [expr {-$inner}] [expr {$x_last + $inner}] [expr {$y_last + $inner}]] $outer] {
        waffle_box paint metal1 {*}$side
    }

    foreach column [index_list 0 [expr {$columns - 1}]] {
        set x [expr {($column + 0.5)*$pitch}]
        waffle_box paint metal1 [expr {$x - $half}] [expr {-$inner}] [expr {$x + $half}] [expr {$y_last + $inner}]
    }
    foreach row [index_list 0 [expr {$rows - 1}]] {
        set y [expr {($row + 0.5)*$pitch}]
        waffle_box paint metal1 [expr {-$inner}] [expr {$y - $half}] [expr {$x_last + $inner}] [expr {$y + $half}]
    }

    # upper ring, clear of the drain stacks
    set sides [frame_sides [list [expr {-$frame_outer}] [expr {-$frame_outer}] [expr {$x_last + $frame_outer}] [expr {$y_last + $frame_outer}]] $outer]
    foreach side $sides {
        foreach metal {metal2 metal3 metal4 metal5} { waffle_box paint $metal {*}$side }
    }

    # via fields, kept apart at the corners so that each side is one regular array
    set edge [expr {$frame_outer + 0.05}]
    set far [expr {$ring_outer - 0.05}]       ;# five rows of vias a side
    set gap [expr {$edge - 0.30}]
    set fields [list \
        [list [expr {-$far}] [expr {-$far}] [expr {$x_last + $far}] [expr {-$edge}]] \
        [list [expr {-$far}] [expr {$y_last + $edge}] [expr {$x_last + $far}] [expr {$y_last + $far}]] \
        [list [expr {-$far}] [expr {-$gap}] [expr {-$edge}] [expr {$y_last + $gap}]] \
        [list [expr {$x_last + $edge}] [expr {-$gap}] [expr {$x_last + $far}] [expr {$y_last + $gap}]]]
    foreach field $fields {
        foreach via {via1 via2 via3 via4} { waffle_box paint $via {*}$field }
    }

    # rail pin on every side, because the level above joins the ring where a pin is drawn and
    # the source path resistance takes the current out on all four sides
    foreach side $sides { waffle_pin $rail metal5 {*}$side }
}

# DRAIN STACKS AND PAD PLATE

# Each drain takes one contact and one Via1 inside the 0.44 um hole, then a 2 x 2 array at
# Via2 to Via4 and one TopVia1 into the pad plate over the array. A Metal1 pad wide enough
# for a second Via1 would lie over the gate ring and near the source lines, which added
# 26 fF to clamp_n and 42 fF to clamp_p in trial extractions. The upper pads are longer in x
# to give the vias their endcap enclosure.
proc waffle_drains {geometry contact} {
    dict with geometry {}
    foreach row [index_list 0 $rows] {
        set y [expr {$row*$pitch}]
        foreach column [index_list 0 $columns] {
            set x [expr {$column*$pitch}]
            paint_square $contact $x $y 0.16
            paint_square metal1 $x $y 0.32
            paint_square via1 $x $y 0.20
            foreach metal {metal2 metal3 metal4 metal5} {
                waffle_box paint $metal [expr {$x - 0.36}] [expr {$y - 0.32}] [expr {$x + 0.36}] [expr {$y + 0.32}]
            }
            foreach via {via2 via3 via4} { paint_square $via $x $y 0.61 }
            paint_square via5 $x $y 0.62
        }
    }
    waffle_pin PAD metal6 -0.70 -0.70 [expr {$x_last + 0.70}] [expr {$y_last + 0.70}]
}

proc draw_waffle {options} {
    dict with options {}
    set geometry [waffle_geometry $length $columns $rows $source_line]

    waffle_poly $geometry
    waffle_active $geometry $diffusion $contact
    waffle_tap_ring $geometry $tap $tap_contact
    waffle_source $geometry $rail
    waffle_drains $geometry $contact

    if {$well ne ""} {
        set edge [expr {[dict get $geometry tap_outer] + 0.40}]
        waffle_box paint $well [expr {-$edge}] [expr {-$edge}] \
            [expr {[dict get $geometry x_last] + $edge}] [expr {[dict get $geometry y_last] + $edge}]
    }
}

# CLAMP_N

proc draw_clamp_n {} {
    draw_waffle {
        length 0.5 columns 10 rows 10 source_line 0.52
        diffusion ndiff contact ndc tap psd tap_contact psc well "" rail VSS
    }
}

# CLAMP_P

proc draw_clamp_p {} {
    draw_waffle {
        length 0.36 columns 11 rows 12 source_line 0.48
        diffusion pdiff contact pdc tap nsd tap_contact nsc well nwell rail VDD
    }
}

# CLAMP_N_STRIPE

# Twenty fingers at L = 0.5 um with the width of clamp_n (400 x 0.30 um), both outer columns
# on the source. The drains climb stacked via columns to Metal5 strips with TopVia1 along
# them into a TopMetal1 plate, as in the waffles, so the two clamps compare with the same
# pad wiring.
proc draw_clamp_n_stripe {} {
    set fingers 20
    set width 6.0
    set length 0.5
    set inner_column 0.38
    set outer_column 0.34
    set x_end [expr {2*$outer_column + $fingers*$length + ($fingers - 1)*$inner_column}]
    set strap [expr {$width + 0.30}]      ;# lower edge of the gate strap
    set tap [expr {$width + 1.08}]        ;# lower edge of the upper tap bar

    # gates and their strap
    set x $outer_column
    set gate_x {}
    foreach finger [index_list 0 $fingers] {
        lappend gate_x $x
        waffle_box paint poly $x -0.18 [expr {$x + $length}] [expr {$strap + 0.40}]
        set x [expr {$x + $length + $inner_column}]
    }
    waffle_box paint poly $outer_column $strap [expr {$x_end - $outer_column}] [expr {$strap + 0.40}]
    foreach x $gate_x { paint_square pc [expr {$x + $length/2}] [expr {$strap + 0.20}] 0.16 }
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
        waffle_box paint metal5 [expr {$centre - 0.32}] 0.05 [expr {$centre + 0.32}] [expr {$width - 0.05}]
        waffle_box paint via5 [expr {$centre - 0.31}] 0.06 [expr {$centre + 0.31}] [expr {$width - 0.06}]
    }

    # substrate tap ring, with the source bar below and the gate strap above
    set x0 -1.2
    set x1 [expr {$x_end + 1.2}]
    set y1 [expr {$tap + 0.60}]
    foreach side [list [list $x0 -1.4 $x1 -0.8] [list $x0 $tap $x1 $y1] \
                      [list $x0 -1.4 -0.6 $y1] [list [expr {$x_end + 0.6}] -1.4 $x1 $y1]] {
        waffle_box paint psd {*}$side
        waffle_box paint metal1 {*}$side
    }
    for {set x [expr {$x0 + 0.3}]} {$x < $x1 - 0.2} {set x [expr {$x + 0.5}]} {
        paint_square psc $x -1.1 0.16
        paint_square psc $x [expr {$tap + 0.30}] 0.16
    }
    for {set y -0.6} {$y < $tap} {set y [expr {$y + 0.5}]} {
        paint_square psc -0.9 $y 0.16
        paint_square psc [expr {$x_end + 0.9}] $y 0.16
    }
    waffle_box paint metal1 $x0 -1.4 $x1 -0.30
    waffle_box paint metal1 $x0 $strap $x1 $y1

    waffle_pin PAD metal6 0 -0.36 $x_end [expr {$width + 0.36}]
    waffle_pin VSS metal1 $x0 -1.4 $x1 -0.30
}
