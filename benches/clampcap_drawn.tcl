set root [file normalize [pwd]]
source [file join $root tcl drawn_junction.tcl]
source [file join $root tcl model_fit.tcl]

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
    if {![info exists ::env($name)]} { puts stderr "clampcap_drawn: $name is not set"; exit 1 }
}
set run_dir [file normalize $::env(SIGNOFF_DIR)]

source [file join $root tcl textfile.tcl]
source [file join $root tcl python.tcl]

if {[catch {
    # DRAWN ISLANDS
    # Measured on the GDS that signoff extracted for this run.
    set cells {gimclamp_clamp_n gimclamp_clamp_p}
    set drawn [drawn_junction::measure [python_exe] [file join $root scripts drawn_island.py] \
                   [file join $root build gds] $cells]

    # NETLIST WITH THE DRAWN JUNCTION
    lassign [drawn_junction::scale_pad_side [read_file $::env(SIGNOFF_NETLIST)] $drawn] netlist report
    write_file [file join $run_dir cells_drawn_junction.spice] $netlist
    foreach cell $cells {
        set figures [dict get $drawn $cell]
        dict with report $cell {}
        puts [format "%s: %d devices, pad-side junction set to the drawn %.4g um2 and %.4g um a device (%d islands)" \
                  $cell $devices [dict get $figures ad_um2] [dict get $figures pd_um] [dict get $figures islands]]
        set block [string map {gimclamp_ ""} $cell]
        puts "${block}_junction_area_scale = [format %.4f $area_scale]"
        puts "${block}_junction_perimeter_scale = [format %.4f $perimeter_scale]"
    }

    # DECK
    # The clampcap deck as it stands, after the corner's header and the rewritten cells.
    set deck [read_file [file join $root benches clampcap.sp]]
    set pad [file join $root spice gimclamp_pad.spice]
    if {[string first ".include spice/gimclamp_pad.spice" $deck] < 0} { error "benches/clampcap.sp no longer includes spice/gimclamp_pad.spice" }
    set deck [string map [list ".include spice/gimclamp_pad.spice" ".include \"$pad\""] $deck]
    set lines [split $deck "\n"]
    set deck [join [list [lindex $lines 0] ".include \"[file normalize $::env(SIGNOFF_HEADER)]\"" \
                        ".include \"[file join $run_dir cells_drawn_junction.spice]\"" {*}[lrange $lines 1 end]] "\n"]
    write_file [file join $run_dir clampcap_drawn.sp] $deck

    # RUN
    set here [pwd]
    cd $run_dir
    set status [catch {exec ngspice -b clampcap_drawn.sp > clampcap_drawn.log 2>@1} message]
    cd $here
    if {$status} { error "ngspice stopped: [string range $message 0 200]" }
    model_fit::check_log [file join $run_dir clampcap_drawn.log]
    puts [exec tclsh [file join $root tcl post_clampcap.tcl]]
} message]} {
    puts stderr "clampcap_drawn: $message"
    exit 1
}
