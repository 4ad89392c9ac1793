# VSSRF_CLAMP
# The NMOS and the PMOS sit side by side in one row, each drawn by the kit's generator as in
# the rail clamp. Sources and gates go to the VSS band below the row, drains to the VSSRF band
# above it, and both bands climb to TopMetal1 along the whole row. Almost all of a zap crosses
# a forward drain junction into the body, so each device has a tap row under the VSS band that
# takes the body current straight up to it.

# Substrate or n-well tap row from x0 to x1 under the VSS band. It stays apart from the
# generator's guard ring on Metal1, which a join would widen to within the wide-line spacing of
# the lower gate strap.
proc vssrf_tap {diffusion contact x0 x1} {
    box ${x0}um -2.4um ${x1}um -0.6um
    paint $diffusion
    rect $contact [expr {$x0 + 0.2}] -2.25 [expr {$x1 - 0.2}] -0.75
    rect via1 [expr {$x0 + 0.2}] -2.25 [expr {$x1 - 0.2}] -0.75
    rect via2 [expr {$x0 + 0.2}] -2.25 [expr {$x1 - 0.2}] -0.75
    rect metal1 $x0 -2.4 $x1 -0.6
}

# Gate to the VSS band: Metal2 risers down from the lower gate strap, every 40 fingers. Each
# covers two of the strap's finger tabs, which lie at 0.155 + 0.51 j, to leave no notch.
proc vssrf_gate_risers {x nf} {
    for {set finger 10} {$finger < $nf} {incr finger 40} {
        set riser_x [expr {$x + 0.155 + 0.51 * $finger}]
        rect metal2 $riser_x -0.45 [expr {$riser_x + 0.71}] 0.3
        rect via2 $riser_x -0.45 [expr {$riser_x + 0.71}] -0.05
    }
}

proc draw_vssrf_clamp {} {
    set fingers 200
    set width 2
    set pmos_x 106.0
    set nmos_right [rail_ring_right 0 $fingers]
    set pmos_right [rail_ring_right $pmos_x $fingers]

    # DEVICES
    # Sources on the lower strap, drains on the upper one, of each device's columns.
    foreach {generator name x} [list sg13_lv_nmos negative 0 sg13_lv_pmos positive $pmos_x] {
        rail_mos $generator $name $x 0 $width $fingers
        rail_strap $x 0 $fingers 1 0.75 1.45
        rail_strap $x 0 $fingers 0 1.73 2.43
        vssrf_gate_risers $x $fingers
    }

    # BODY TAPS
    # The PMOS's n-well runs on over its tap row, which ties the well to VSS.
    vssrf_tap psubdiff psc 1.0 [expr {$nmos_right - 1.0}]
    box [expr {$pmos_x - 0.46}]um -3.0um [expr {$pmos_right + 0.32}]um 0um
    paint nwell
    vssrf_tap nsubdiff nsc [expr {$pmos_x + 1.0}] [expr {$pmos_right - 1.0}]

    # BANDS
    # VSS below the row and VSSRF above it. TopMetal1 of the VSS band stops 1.68 um short of the
    # VSSRF band to keep the TopMetal1 spacing.
    set left -1.0
    set right [expr {$pmos_right + 1.0}]
    rail_band $left -5.0 $right 1.45 0.05
    rail_band $left 1.73 $right 9.0 9.0

    # PORTS
    # Each pin is its whole TopMetal1 band, so the level above can join it anywhere along either
    # long edge.
    pin VSSRF metal6 $left 1.73 $right 9.0
    pin VSS metal6 $left -5.0 $right 0.05
}
