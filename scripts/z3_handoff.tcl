set root [file normalize [file join [file dirname [file normalize [info script]]] ..]]
source [file join $root tcl esd_metal.tcl]
source [file join $root tcl python.tcl]

set limit 100.0
set gds [file join $root build gds]

proc segment_named {segments block name} {
    foreach segment $segments {
        if {[dict get $segment block] eq $block && [dict get $segment name] eq $name} { return $segment }
    }
    error "no segment $name of $block, run make layout first"
}

proc row {handoff layer share join {added -}} {
    global limit
    set widths {}
    foreach volts {2000 4000} {
        lappend widths [format %.1f [esd_metal::least_width $layer $share [esd_metal::hbm_i2t $volts] $limit]]
    }
    puts [format "| %s | %s | %.3f | %s | %s | %s | %s |" $handoff $layer $share {*}$widths $join $added]
}

if {[catch {
    # A power-up surge through the rail clamp, in A^2 s, adds rows for its bands when given.
    set powerup_i2t {}
    if {[llength $argv]} {
        set powerup_i2t [dict get [esd_metal::read_options $argv powerup_i2t] powerup_i2t]
    }

    # GEOMETRY
    set segments [esd_metal::read_segments [exec [python_exe] [file join $root scripts esd_metal.py] $gds \
        clamp_n clamp_p rail_clamp vssrf_clamp 2>@1]]
    set bands {}
    set spans {}
    foreach line [split [exec [python_exe] [file join $root scripts esd_handoff.py] $gds 2>@1] "\n"] {
        switch -- [lindex $line 0] {
            band { dict set bands [lindex $line 1] [lindex $line 2] [lrange $line 3 end] }
            span { dict lappend spans [lindex $line 1] [lrange $line 3 4] }
            default { error "esd_handoff printed: $line" }
        }
    }

    # TABLE
    puts "| hand-off | metal | share of the zap | least width at 2 kV, um | least width at 4 kV, um | join | a one-end feed adds |"
    puts "|---|---|---|---|---|---|---|"
    foreach block {clamp_n clamp_p} rail {VSS VDD} {
        set plate [segment_named $segments $block pad_plate]
        row "bond pad to the $block plate" TopMetal1 1.0 [format "one whole edge, %.2f um" [dict get $plate width]]
    }
    foreach block {clamp_n clamp_p} rail {VSS VDD} {
        set ring [segment_named $segments $block source_ring_Metal5]
        row "$rail bus to the $block ring, a strap a side" Metal5 [dict get $ring share] \
            [format "all four sides, each along %.2f um" [dict get $ring width]]
        row "$rail bus up to the four straps of $block" Metal5 1.0 "-"
    }
    foreach block {rail_clamp vssrf_clamp} {
        dict for {net band} [dict get $bands $block] {
            set levels [lrange $band 2 end]
            set added [esd_metal::end_feed_resistance $levels [lrange $band 0 1] [dict get $spans $block]]
            row "$net bus to the $block band" TopMetal1 1.0 \
                [format "one long edge, %.1f um" [expr {[lindex $band 1] - [lindex $band 0]}]] \
                [format "%.1f mohm" [expr {1e3 * $added}]]
        }
    }

    if {$powerup_i2t ne ""} {
        puts ""
        puts "| hand-off at a power-up surge of [format %.3g $powerup_i2t] A^2 s | metal | least width, um |"
        puts "|---|---|---|"
        dict for {net band} [dict get $bands rail_clamp] {
            puts [format "| %s bus to the rail_clamp band | TopMetal1 | %.1f |" $net \
                      [esd_metal::least_width TopMetal1 1.0 $powerup_i2t $limit]]
        }
    }
} message]} {
    puts stderr "z3_handoff: [regsub {^esd_metal: } $message {}]"
    exit 1
}
