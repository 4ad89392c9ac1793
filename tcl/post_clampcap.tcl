source [file join [file dirname [info script]] rfmeas.tcl]

if {![info exists env(SIGNOFF_DIR)]} {
    puts stderr "post_clampcap: SIGNOFF_DIR is not set"
    exit 1
}

if {[catch {
    set table [rfmeas::read_table [file join $env(SIGNOFF_DIR) clampcap_y.txt]]
    set frequencies [rfmeas::column $table frequency]
    set row [lindex [rfmeas::band $frequencies 2.435e9 2.445e9] 0]
    set frequency [lindex $frequencies $row]

    foreach name {pad waffle stripe} {
        set capacitance($name) [rfmeas::cap_from_y11 $frequency [lindex [rfmeas::column $table y_$name] $row]]
    }
    if {!($capacitance(stripe) > 0.0)} { error "stripe clamp capacitance is $capacitance(stripe) F" }

    rfmeas::report c_pad_ff [expr {1e15*$capacitance(pad)}]
    rfmeas::report c_clamp_n_ff [expr {1e15*$capacitance(waffle)}]
    rfmeas::report c_clamp_n_stripe_ff [expr {1e15*$capacitance(stripe)}]
    rfmeas::report waffle_saving_pct [expr {100.0*($capacitance(stripe) - $capacitance(waffle))/$capacitance(stripe)}]
} message]} {
    puts stderr "post_clampcap: $message"
    exit 1
}
