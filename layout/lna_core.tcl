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

