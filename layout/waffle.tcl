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

