#!/usr/bin/env tclsh
# usage: tclsh scripts/plot_data.tcl SPEC_DIR OUT_DIR
# Writes per-frequency gain, S11, noise figure and mu of each corner, computed with the same
# rfmeas procs as the post scripts, for scripts/plots.sh to draw.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl rfmeas.tcl]
lassign $argv spec out

proc write_columns {path header rows} {
    set handle [open $path w]
    puts $handle $header
    foreach row $rows { puts $handle [join $row " "] }
    close $handle
}

foreach corner {tt slow fast} {
    # GAIN AND S11
    set ac [rfmeas::read_table [file join $spec sparam $corner ac.txt]]
    set rows {}
    foreach frequency [rfmeas::column $ac frequency] pad [rfmeas::column $ac v(rfin)] replica [rfmeas::column $ac v(rfout)] {
        set reflection [rfmeas::db20 [rfmeas::cabs [rfmeas::gamma [rfmeas::port_impedance $pad]]]]
        lappend rows [list $frequency [expr {[rfmeas::db20 [rfmeas::cabs $replica]] - 6.0}] $reflection]
    }
    write_columns [file join $out ac_$corner.txt] "# frequency gain_db s11_db" $rows

    # NOISE FIGURE
    set noise [rfmeas::read_table [file join $spec noise $corner noise.txt]]
    set gain [rfmeas::read_table [file join $spec noise $corner gain.txt]]
    set rows {}
    foreach frequency [rfmeas::column $noise frequency] density [rfmeas::column $noise onoise_spectrum] replica [rfmeas::column $gain v(rfout)] {
        lappend rows [list $frequency [rfmeas::noise_figure_db $density [rfmeas::cabs $replica] 50.0]]
    }
    write_columns [file join $out noise_$corner.txt] "# frequency nf_db" $rows

    # STABILITY
    set sp [rfmeas::read_table [file join $spec sparam $corner sp.txt]]
    set rows {}
    foreach frequency [rfmeas::column $sp frequency] s11 [rfmeas::column $sp s_1_1] s12 [rfmeas::column $sp s_1_2] \
            s21 [rfmeas::column $sp s_2_1] s22 [rfmeas::column $sp s_2_2] {
        lappend rows [list $frequency [rfmeas::mu $s11 $s12 $s21 $s22]]
    }
    write_columns [file join $out sp_$corner.txt] "# frequency mu" $rows
}
