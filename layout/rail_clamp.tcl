# RAIL_CLAMP
# The kit's MOS generator puts the source and drain columns on Metal2 at a pitch of l + 0.38 um
# from x = 0.51 (drains on the even columns), gate straps above and below the fingers, and a
# ring whose Metal1 runs from -0.08 to 0.51 + (l + 0.38) nf + 0.59, all from the device's origin.

proc rail_column_x {x k {l 0.13}} {
    return [expr {$x + 0.51 + ($l + 0.38) * $k}]
}

proc rail_mos {generator name x y w nf {l 0.13}} {
    device $generator $name $x $y w $w l $l nf $nf guard 1 conn_gates 1
}

proc rail_ring_right {x nf {l 0.13}} {
    return [expr {$x + 0.51 + ($l + 0.38) * $nf + 0.59}]
}

# Via2 on the drain (parity 0) or source (parity 1) columns from y0 to y1, joined by a Metal3
# strap that reaches from 1 um left of the ring to 0.8 um right of it.
proc rail_strap {x y nf parity y0 y1 {l 0.13}} {
    for {set k $parity} {$k <= $nf} {incr k 2} {
        set cx [rail_column_x $x $k $l]
        rect via2 [expr {$cx - 0.1}] [expr {$y + $y0}] [expr {$cx + 0.1}] [expr {$y + $y1}]
    }
    rect metal3 [expr {$x - 1.0}] [expr {$y + $y0}] [expr {[rail_ring_right $x $nf $l] + 0.8}] [expr {$y + $y1}]
}

proc rail_via3 {x0 y0 x1 y1} {
    rect metal3 $x0 $y0 $x1 $y1
    rect metal4 $x0 $y0 $x1 $y1
    rect via3 [expr {$x0 + 0.05}] [expr {$y0 + 0.05}] [expr {$x1 - 0.05}] [expr {$y1 - 0.05}]
}

# Metal3 to TopMetal1 band with full via arrays. TopMetal1 stops at y_top to keep its wide
# spacing from the next band.
proc rail_band {x0 y0 x1 y1 y_top} {
    foreach layer {metal3 metal4 metal5} {
        rect $layer $x0 $y0 $x1 $y1
    }
    rect via3 [expr {$x0 + 0.2}] [expr {$y0 + 0.2}] [expr {$x1 - 0.2}] [expr {$y1 - 0.2}]
    rect via4 [expr {$x0 + 0.2}] [expr {$y0 + 0.2}] [expr {$x1 - 0.2}] [expr {$y1 - 0.2}]
    rect metal6 $x0 $y0 $x1 $y_top
    rect via5 [expr {$x0 + 0.7}] [expr {$y0 + 0.7}] [expr {$x1 - 0.7}] [expr {$y_top - 0.7}]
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

# Serpentine of equal rppd segments at a 2 um pitch, joined by Metal2 at alternate ends, so
# both ends of the chain lie at the bottom when the count is even.
proc rail_rppd_chain {name x0 y count l} {
    for {set segment 0} {$segment < $count} {incr segment} {
        set x [expr {$x0 + 2.0 * $segment}]
        rail_rppd ${name}_$segment $x $y $l
        if {$segment < $count - 1} {
            if {$segment % 2 == 0} {
                set y_pad [expr {$y + $l + 0.485}]
            } else {
                set y_pad [expr {$y + 0.005}]
            }
            rect metal2 [expr {$x + 0.07}] $y_pad [expr {$x + 2.43}] [expr {$y_pad + 0.37}]
        }
    }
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
    set blank_track 35.5
    set pull_track 36.7

    # CLAMP NMOS
    # 400 fingers of 10 um, sources on the VSS band below, drains on the VDD band above.
    set clamp_fingers 400
    set clamp_right [rail_ring_right 0 $clamp_fingers]
    rail_mos sg13_lv_nmos clamp 0 0 10 $clamp_fingers
    rail_strap 0 0 $clamp_fingers 1 1.0 5.0
    rail_strap 0 0 $clamp_fingers 0 6.2 10.2

    # Both bands rise to TopMetal1 along the whole row, so the zap current crosses each level
    # where it enters and no band carries it lengthwise. The VSS band runs on past the row's end
    # to take the VSS riser.
    set vdd_end [expr {$clamp_right + 1.0}]
    set vss_end [expr {$clamp_right + 6.0}]
    rail_band -1.0 -5.0 $vss_end 5.0 4.5
    rail_band -1.0 6.2 $vdd_end 16.0 16.0

    # Substrate tap under the VSS band. The substrate and the rings of every NMOS reach VSS
    # through it. It runs the length of the row because a negative zap from VDD to VSS crosses
    # the clamp's drain junction and leaves through this tap.
    set tap_right [expr {$clamp_right - 1.0}]
    box 1.0um -3.5um ${tap_right}um -2.5um
    paint psubdiff
    rect psc 1.2 -3.3 [expr {$tap_right - 0.2}] -2.7
    rect via1 1.2 -3.3 [expr {$tap_right - 0.2}] -2.7
    rect via2 1.2 -3.3 [expr {$tap_right - 0.2}] -2.7

    # Clamp gate up to the gate track. Each riser covers two of the strap's finger tabs, which
    # lie at 0.155 + 0.51 j, to leave no notch beside them.
    for {set finger 19} {$finger < $clamp_fingers} {incr finger 40} {
        set x [expr {0.155 + 0.51 * $finger}]
        rect metal2 $x 10.9 [expr {$x + 0.71}] [expr {$gate_track + 0.25}]
        rect via2 $x [expr {$gate_track - 0.2}] [expr {$x + 0.71}] [expr {$gate_track + 0.2}]
    }
    rect metal3 1.0 [expr {$gate_track - 0.3}] [expr {$clamp_right - 1.0}] [expr {$gate_track + 0.3}]

    # DRIVER ROW
    # name generator x finger_width fingers drain source gate; up or down gives the track's side.
    set row_y 18.5
    set pad_y [expr {$row_y + 7.25}]
    set tracks [dict create gate $gate_track trigger $trigger_track hold $hold_track \
        hold_n $hold_n_track stack $stack_track VSS $vss_track blank_n $blank_track \
        pull $pull_track]
    set drivers {
        ptrigger sg13_lv_pmos  2.0 5 8 0.13 gate    VDD   trigger
        set      sg13_lv_pmos 10.0 5 2 0.13 hold    VDD   trigger
        phold    sg13_lv_pmos 15.0 5 2 0.13 gate    VDD   hold_n
        pinv     sg13_lv_pmos 20.0 4 1 0.13 hold_n  VDD   hold
        ninv     sg13_lv_nmos 26.0 4 1 0.13 hold_n  VSS   hold
        ntrigger sg13_lv_nmos 31.0 5 2 0.13 gate    stack trigger
        nhold    sg13_lv_nmos 36.0 5 2 0.13 stack   VSS   hold_n
        nblank   sg13_lv_nmos 41.0 4 1 0.13 pull    VSS   hold
        pblank   sg13_lv_pmos 50.0 5 4 0.13 trigger VDD   blank_n
    }
    foreach {name generator x w nf l drain source gate} $drivers {
        rail_mos $generator $name $x $row_y $w $nf $l
        if {$nf == 1 && $l < 0.2} {
            # A single short finger's lower gate strap is under the Metal2 area rule.
            rect metal2 [expr {$x + 0.51}] $row_y [expr {$x + 1.02}] [expr {$row_y + 0.515}]
        }
        set right [rail_ring_right $x $nf $l]

        # Sources on the lower Metal3 strap, drains on the upper one
        set split [expr {0.725 + ($w - 0.27) / 2.0}]
        rail_strap $x $row_y $nf 1 0.8 [expr {$split - 0.25}] $l
        rail_strap $x $row_y $nf 0 [expr {$split + 0.25}] [expr {$w + 0.35}] $l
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

    rail_rppd_chain hold 118.0 $res_y 8 100
    rail_rppd_pad 118.0 [expr {$res_y + 0.005}]
    rail_riser 118.0 [expr {$res_y + 0.19}] $hold_track
    rail_rppd_pad 132.0 [expr {$res_y + 0.005}]
    rail_riser 132.0 [expr {$res_y + 0.19}] $vss_track

    # Pull-down resistor of blank_n as two 50 um segments
    rail_rppd pull_a 52.0 $res_y 50
    rail_rppd pull_b 54.0 $res_y 50
    rect metal2 52.07 $top_pad 54.43 [expr {$top_pad + 0.37}]
    rail_rppd_pad 52.0 [expr {$res_y + 0.005}]
    rail_riser 52.0 [expr {$res_y + 0.19}] $pull_track
    rail_rppd_pad 54.0 [expr {$res_y + 0.005}]
    rail_riser 54.0 [expr {$res_y + 0.19}] $blank_track

    # Blanking resistor as six segments of 100 um, from VDD at the first to blank_n at the last
    rail_rppd_chain blank 60.0 $res_y 6 100
    rail_rppd_pad 60.0 [expr {$res_y + 0.005}]
    rail_riser 60.0 [expr {$res_y + 0.19}] $vdd_track
    rail_rppd_pad 70.0 [expr {$res_y + 0.005}]
    rail_riser 70.0 [expr {$res_y + 0.19}] $blank_track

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

    # Blanking capacitor, top plate on blank_n and bottom plate on VDD
    device cap_cmim blank_cap 75.0 43.0 w 30 l 30
    rect metal6 80.0 37.0 82.0 44.5
    rect via5 80.4 37.4 81.6 38.6
    rail_plate_tap 80.0 37.0 $blank_track
    rect metal5 92.0 40.0 94.0 43.5
    rail_plate_tap 92.0 40.0 $vdd_track

    # TRACKS
    foreach {net y x1} [list trigger $trigger_track 226.0 hold $hold_track 163.0 \
            hold_n $hold_n_track 40.0 stack $stack_track 40.0 VSS $vss_track 226.0] {
        rect metal3 -1.5 [expr {$y - 0.3}] $x1 [expr {$y + 0.3}]
    }
    rect metal3 105.0 [expr {$vdd_track - 0.3}] 116.0 [expr {$vdd_track + 0.3}]
    rail_riser 105.5 15.5 $vdd_track
    rect metal3 57.0 [expr {$vdd_track - 0.3}] 95.0 [expr {$vdd_track + 0.3}]
    rail_riser 57.5 15.5 $vdd_track
    rect metal3 40.0 [expr {$blank_track - 0.3}] 82.0 [expr {$blank_track + 0.3}]
    rect metal3 42.5 [expr {$pull_track - 0.3}] 53.0 [expr {$pull_track + 0.3}]

    # VSS track to the VSS band past the end of the VDD band
    set riser_x [expr {$vss_end - 3.0}]
    set riser_right [expr {$riser_x + 1.5}]
    rect metal5 $riser_x -4.5 $riser_right [expr {$vss_track + 1.0}]
    rect metal4 $riser_x [expr {$vss_track - 1.0}] $riser_right [expr {$vss_track + 1.0}]
    rect via4 [expr {$riser_x + 0.2}] [expr {$vss_track - 0.8}] [expr {$riser_right - 0.2}] [expr {$vss_track + 0.8}]
    rail_via3 $riser_x [expr {$vss_track - 0.3}] $riser_right [expr {$vss_track + 0.3}]

    # PORTS
    pin VDD metal6 -1.0 6.2 $vdd_end 16.0
    pin VSS metal6 -1.0 -5.0 $vss_end 4.5
}
