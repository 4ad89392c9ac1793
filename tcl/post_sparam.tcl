source [file join [file dirname [info script]] rfmeas.tcl]

set run_dir $::env(SIGNOFF_DIR)
set band_low 2.400e9
set band_high 2.4835e9

# GAIN AND MATCH
set ac [rfmeas::read_table [file join $run_dir ac.txt]]
lassign [rfmeas::band_gain_s11 $ac $band_low $band_high] gain_db s11_db

# STABILITY
set sp [rfmeas::read_table [file join $run_dir sp.txt]]
set sweep [rfmeas::column $sp frequency]
if {[lindex $sweep 0] > 10.0e6 * 1.001 || [lindex $sweep end] < 20.0e9} {
    error "post_sparam: the .sp sweep covers [lindex $sweep 0] to [lindex $sweep end] Hz, not 10 MHz to 20 GHz"
}
set s11 [rfmeas::column $sp s_1_1]
set s12 [rfmeas::column $sp s_1_2]
set s21 [rfmeas::column $sp s_2_1]
set s22 [rfmeas::column $sp s_2_2]
set mus {}
set rf_mus {}
foreach row [rfmeas::band $sweep 10.0e6 20.0e9] {
    set mu [rfmeas::mu [lindex $s11 $row] [lindex $s12 $row] [lindex $s21 $row] [lindex $s22 $row]]
    lappend mus $mu
    if {[lindex $sweep $row] >= 100.0e6} { lappend rf_mus $mu }
}

rfmeas::report gain_db $gain_db
rfmeas::report s11_db $s11_db
rfmeas::report mu_min [rfmeas::worst $mus min]
rfmeas::report mu_rf_min [rfmeas::worst $rf_mus min]
