set root [file normalize [pwd]]
source [file join $root tcl esd_metal.tcl]
source [file join $root tcl textfile.tcl]
source [file join $root tcl python.tcl]

set blocks {clamp_n clamp_p rail_clamp vssrf_clamp}
set netlists {spice/gimclamp_pad.spice spice/gimclamp_front_end.spice}
set tolerance_pct 10.0

if {[catch {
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
        dict with segment {
            puts "$block worst at 2 kV: $name ($kind on $layer, width $width um, length $length um, $count in parallel, share $share)"
        }
        puts "$block worst at 4 kV: [dict get $segment_4kv name]"
        puts "$block worst over the DC limit at 2 kV: [dict get $segment_dc name]"
        puts [format "rise_%s_k = %.1f" $block $rise]
        puts [format "rise_4kv_%s_k = %.1f" $block $rise_4kv]
        puts [format "dc_factor_%s = %.1f" $block $factor]
        set worst_all [expr {max($worst_all, $rise)}]
    }
    puts [format "worst_rise_k = %.1f" $worst_all]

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
    puts stderr "esd_metal: $message"
    exit 1
}
