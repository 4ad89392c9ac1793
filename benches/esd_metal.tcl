set root [file normalize [pwd]]
source [file join $root tcl esd_metal.tcl]
source [file join $root tcl textfile.tcl]
source [file join $root tcl python.tcl]

set blocks {clamp_n clamp_p rail_clamp vssrf_clamp}
set netlists {spice/gimclamp_pad.spice spice/gimclamp_front_end.spice}
set tolerance_pct 10.0

if {[catch {
    # POWER-UP SURGE
    # Integral of I squared in A^2 s of the worst power-up surge through the rail clamp, which
    # the power-up benches measure.
    set powerup_i2t [dict get [esd_metal::read_options $argv powerup_i2t] powerup_i2t]

    # SEGMENTS
    # numpy's solver runs on one thread, like every other run of the bench.
    set ::env(OPENBLAS_NUM_THREADS) 1
    set ::env(OMP_NUM_THREADS) 1
    set text [exec [python_exe] [file join $root scripts esd_metal.py] [file join $root build gds] {*}$blocks 2>@1]
    set segments [esd_metal::read_segments $text]

    # EXTRACTED DEVICES
    # The walk shares the zap over the drawn drain islands, so the extracted clamps must have
    # four devices round each of them.
    if {![info exists ::env(SIGNOFF_NETLIST)]} { error "SIGNOFF_NETLIST is not set" }
    set extracted [read_file $::env(SIGNOFF_NETLIST)]
    foreach block {clamp_n clamp_p} {
        set islands {}
        foreach segment $segments {
            if {[dict get $segment block] eq $block && [dict get $segment name] eq "drain_contacts"} {
                lappend islands [dict get $segment count]
            }
        }
        if {[llength $islands] != 1} { error "$block has no drain_contacts segment" }
        set devices [esd_metal::subckt_devices $extracted gimclamp_$block]
        if {$devices != 4 * [lindex $islands 0]} {
            error "$block: $devices extracted devices round [lindex $islands 0] drawn drain islands"
        }
        puts "$block: $devices extracted devices round [lindex $islands 0] drawn drain islands"
    }

    # RISE AND DC FACTOR
    set worst_all 0.0
    foreach block $blocks {
        set own {}
        foreach segment $segments {
            if {[dict get $segment block] eq $block} { lappend own $segment }
        }
        if {[llength $own] == 0} { error "no segment of $block" }
        lassign [esd_metal::worst $own esd_metal::rise 2000] segment rise
        lassign [esd_metal::worst $own esd_metal::rise 4000] segment_4kv rise_4kv
        lassign [esd_metal::worst $own esd_metal::dc_factor 2000] segment_dc factor
        puts "$block worst over the DC limit at 2 kV: [dict get $segment_dc name]"

        # worst line and worst cut, each with its own figure
        foreach volts {2000 4000} level {"" 4kv_} {
            lassign [esd_metal::worst_of_kind $own line esd_metal::rise $volts] line line_rise
            lassign [esd_metal::worst_of_kind $own cut esd_metal::rise $volts] cut cut_rise
            set kv [expr {$volts / 1000}]
            dict with line {
                puts [format "%s worst line at %d kV: %s on %s, %.2f um wide, %.1f mA, %.1f K" $block $kv \
                          $name $layer $width [expr {1e3 * $share * [esd_metal::hbm_peak $volts]}] $line_rise]
            }
            dict with cut {
                puts [format "%s worst cut at %d kV: %s on %s, %d in parallel, %.1f mA a cut, %.1f K (%s)" $block $kv \
                          $name $layer $count [expr {1e3 * $share * [esd_metal::hbm_peak $volts]}] $cut_rise \
                          [esd_metal::cut_caveat $layer]]
            }
            puts [format "line_rise_%s%s_k = %.1f" $level $block $line_rise]
            puts [format "cut_rise_%s%s_k = %.1f" $level $block $cut_rise]
        }

        puts [format "rise_%s_k = %.1f" $block $rise]
        puts [format "rise_4kv_%s_k = %.1f" $block $rise_4kv]
        puts [format "dc_factor_%s = %.1f" $block $factor]
        set worst_all [expr {max($worst_all, $rise)}]
    }
    puts [format "worst_rise_k = %.1f" $worst_all]

    # RAIL PATH AT POWER-UP
    # Only the rail clamp's own path carries a power-up surge, and the whole surge runs through it.
    set rail {}
    foreach segment $segments {
        if {[dict get $segment block] eq "rail_clamp" && [dict get $segment path] ne "-"} { lappend rail $segment }
    }
    lassign [esd_metal::worst_of_kind $rail line esd_metal::powerup_rise $powerup_i2t] line line_rise
    lassign [esd_metal::worst_of_kind $rail cut esd_metal::powerup_rise $powerup_i2t] cut cut_rise
    puts [format "rail_clamp at a power-up surge of %.3g A^2 s, every segment taken adiabatic:" $powerup_i2t]
    puts [format "  worst line %s on %s, %.1f K (errs high, as a line sheds some heat within a microsecond)" \
              [dict get $line name] [dict get $line layer] $line_rise]
    puts [format "  worst cut %s on %s, %.1f K (errs high by far, as a cut sheds its heat within a few ns)" \
              [dict get $cut name] [dict get $cut layer] $cut_rise]
    puts [format "rise_powerup_rail_clamp_k = %.1f" [expr {max($line_rise, $cut_rise)}]]

    # PATH RESISTANCE
    set text ""
    foreach netlist $netlists { append text [read_file [file join $root $netlist]] "\n" }
    set drawn [esd_metal::paths $segments]
    set drawn_max [esd_metal::paths $segments max]
    if {[dict size $drawn] == 0} { error "no segment names a netlist path" }
    set error_pct 0.0
    foreach path [lsort [dict keys $drawn]] {
        set value [esd_metal::netlist_value $text [esd_metal::netlist_name $path]]
        set sum [dict get $drawn $path]
        set difference [expr {100.0 * abs($value - $sum) / $sum}]
        puts [format "%s: drawn %.1f mohm (%.1f mohm with the kit's high-end values), netlist %.1f mohm, %.1f%% apart" \
                  $path [expr {1e3*$sum}] [expr {1e3*[dict get $drawn_max $path]}] [expr {1e3*$value}] $difference]
        puts [format "r_%s_mohm = %.1f" [string map {/ _} [regsub {^xr} $path ""]] [expr {1e3*$sum}]]
        set error_pct [expr {max($error_pct, $difference)}]
    }
    puts [format "path_error_pct = %.2f" $error_pct]
} message]} {
    puts stderr "esd_metal: [regsub {^esd_metal: } $message {}]"
    exit 1
}
