source [file join [file dirname [info script]] rfmeas.tcl]

set run_dir $::env(SIGNOFF_DIR)

# CASES
# Each case names the bonds it changes, and the bench writes one table a case. A case's table
# carries the three bond wires as the circuit held them, and each must match.
set stated_table [rfmeas::read_table [file join $run_dir sp_stated.txt]]
set stated {}
foreach bond {vdd vss vssrf} {
    dict set stated $bond [lindex [rfmeas::column $stated_table bond_$bond] 0]
}

set cases [list stated {}]
foreach bond {vdd vss vssrf} {
    foreach value {0.5n 1n 2n} {
        lappend cases lbond_${bond}_$value [list $bond [expr {[string trimright $value n]*1e-9}]]
    }
}
lappend cases supply_ground_2n {vdd 2e-9 vss 2e-9}

# LEAST MU
set mus {}
set rf_mus {}
foreach {case changes} $cases {
    set table [rfmeas::read_table [file join $run_dir sp_$case.txt]]
    foreach bond {vdd vss vssrf} {
        set expected [dict get [dict merge $stated $changes] $bond]
        foreach held [rfmeas::column $table bond_$bond] {
            if {abs($held - $expected) > 1e-6*$expected} {
                error "post_package: case $case ran with $held H on the $bond bond, not $expected H"
            }
        }
    }
    set mu [rfmeas::least_mu $table 10.0e6 20.0e9]
    set rf_mu [rfmeas::least_mu $table 1.0e9 20.0e9]
    lappend mus $mu
    lappend rf_mus $rf_mu
    set name [string map {. p} $case]
    rfmeas::report mu_min_$name $mu
    rfmeas::report mu_rf_min_$name $rf_mu
}

rfmeas::report package_mu_min [rfmeas::worst $mus min]
rfmeas::report package_mu_rf_min [rfmeas::worst $rf_mus min]
