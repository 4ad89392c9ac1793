source [file join [file dirname [info script]] rfmeas.tcl]

set run_dir $::env(SIGNOFF_DIR)
set band_low 2.400e9
set band_high 2.4835e9

proc density {path} {
    set table [rfmeas::read_table $path]
    list [rfmeas::column $table frequency] [rfmeas::column $table onoise_spectrum]
}

# SOURCE AT 290 K
# 50 ohm alone into an open node reads sqrt(4kTR), so T follows from the check run.
lassign [density [file join $run_dir check.txt]] unused check
set source_kelvin [expr {pow([lindex $check 0], 2) / (4.0*$rfmeas::boltzmann*50.0)}]
if {abs($source_kelvin - $rfmeas::t0) > 0.5} {
    error "post_noise: the source resistor runs at $source_kelvin K, not 290 K"
}
puts [format "source resistor noise temperature %.2f K" $source_kelvin]

# RPPD THERMAL NOISE
# rppd is an r3_cmc device. Rb and Rq are trusted only if it shows its 4kTR.
set log [open [file join $run_dir run.log] r]
set log_text [read $log]
close $log
if {![regexp {rppd_ohm = ([-+0-9.eE]+)} $log_text -> rppd_ohm]} {
    error "post_noise: run.log has no rppd_ohm"
}
lassign [density [file join $run_dir rppd.txt]] unused rppd
set kelvin [expr {$::env(SIGNOFF_TEMP) + 273.15}]
set rppd_ratio [expr {pow([lindex $rppd 0], 2) / (4.0*$rfmeas::boltzmann*$kelvin*$rppd_ohm)}]
if {$rppd_ratio < 0.8 || $rppd_ratio > 1.25} {
    error "post_noise: rppd of $rppd_ohm ohm gives [format %.3f $rppd_ratio] of its thermal noise"
}
rfmeas::report rppd_noise_ratio $rppd_ratio

# NOISE FIGURE
set gain_table [rfmeas::read_table [file join $run_dir gain.txt]]
set gain_frequencies [rfmeas::column $gain_table frequency]
set gains [rfmeas::column $gain_table v(rfout)]
lassign [density [file join $run_dir noise.txt]] noise_frequencies densities
if {[llength $gain_frequencies] != [llength $noise_frequencies]} {
    error "post_noise: the gain and noise sweeps differ in length"
}
set figures {}
foreach row [rfmeas::band $noise_frequencies $band_low $band_high] {
    set frequency [lindex $noise_frequencies $row]
    if {abs([lindex $gain_frequencies $row] - $frequency) > 1.0} {
        error "post_noise: the gain and noise sweeps differ at row $row"
    }
    set gain [rfmeas::cabs [lindex $gains $row]]
    lappend figures [rfmeas::noise_figure_db [lindex $densities $row] $gain 50.0]
}
rfmeas::report nf_db [rfmeas::worst $figures max]
