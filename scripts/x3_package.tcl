# Sparam at tt and fast with each bond wire at 3 nH, beyond the package bench's 2 nH, and the
# VDD and VSS bonds at 3 nH together. Prints a Markdown table for the X3 record.
set root [file normalize [pwd]]
source [file join $root tcl rfmeas.tcl]

set corners {tt fast}
set cases {
    lbond_vdd=3n    {lbond_vdd=3n}
    lbond_vss=3n    {lbond_vss=3n}
    lbond_vssrf=3n  {lbond_vssrf=3n}
    vdd_vss=3n      {lbond_vdd=3n lbond_vss=3n}
}

puts "| case | corner | gain_db (dB) | s11_db (dB) | mu_min | least mu, 1 to 20 GHz |"
puts "|---|---|---|---|---|---|"
foreach {case settings} $cases {
    set out [file join $root build x3_package [string map {= _} $case]]
    set command [list signoff sim signoff/gimclamp.toml sparam --corner [join $corners ,] --samples 0 -j 1 --out $out]
    foreach setting $settings { lappend command --at $setting }
    # signoff sim exits non-zero when a row is missed, which a 3 nH case may do. A run that
    # printed no figures fails below.
    catch {exec {*}$command 2>@1} text
    foreach corner $corners {
        if {![regexp -line "^sparam $corner\\M\[^:\]*: (.*)\$" $text -> line]} { error "x3_package: no figures for $case at $corner" }
        set figures [dict create]
        foreach pair [split $line ,] {
            lassign [split [string trim $pair] =] name value
            dict set figures $name $value
        }
        # signoff names each run folder after its corner and the settings
        set folders [glob -nocomplain -type d [file join $out spec sparam ${corner}_*]]
        if {[llength $folders] != 1} { error "x3_package: [llength $folders] run folders for $case at $corner" }
        set table [rfmeas::read_table [file join [lindex $folders 0] sp.txt]]
        set rf_mu [rfmeas::least_mu $table 1.0e9 20.0e9]
        puts [format "| %s | %s | %.2f | %.2f | %.3f | %.3f |" $case $corner \
            [dict get $figures gain_db] [dict get $figures s11_db] [dict get $figures mu_min] $rf_mu]
    }
}
