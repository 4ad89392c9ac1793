package require tcltest
namespace import -force ::tcltest::*

set test_folder [file dirname [file normalize [info script]]]
set case_folder [file join $test_folder cases]
source [file join $test_folder .. tcl rfmeas.tcl]

# SCRATCH FOLDER AND NGSPICE
# ngspice runs in a fresh folder of its own, with an init file that holds it to one thread,
# so the result does not depend on the caller's folder or home.

proc scratch_folder {} {
    set base /tmp
    if {[info exists ::env(TMPDIR)] && [file isdirectory $::env(TMPDIR)]} { set base $::env(TMPDIR) }
    set folder [file join $base rfmeas_test_[pid]_[clock clicks]]
    file mkdir $folder
    set handle [open [file join $folder .spiceinit] w]
    puts $handle "set num_threads=1"
    close $handle
    return $folder
}

proc run_ngspice {folder deck} {
    file copy [file join $::case_folder $deck] $folder
    set here [pwd]
    cd $folder
    try {
        exec ngspice -b $deck >& [file join $folder ngspice.log]
    } finally {
        cd $here
    }
}

proc write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc near_complex {value expected tolerance} {
    expr {[rfmeas::cabs [rfmeas::csub $value $expected]] <= $tolerance}
}

# CAPACITANCE FROM Y11

test cap_from_y11-1 {a 1 pF capacitor in ngspice reads 1 pF from Y11} -setup {
    set folder [scratch_folder]
} -body {
    run_ngspice $folder capacitor.sp
    set table [rfmeas::read_table [file join $folder capacitor.txt]]
    set frequency [lindex [rfmeas::column $table frequency] 0]
    set voltage [lindex [rfmeas::column $table v(in)] 0]
    set current [lindex [rfmeas::column $table i(v1)] 0]

    # ngspice counts source current into the positive node, so the capacitor draws its negative
    set y11 [rfmeas::cdiv [rfmeas::csub {0.0 0.0} $current] $voltage]
    set capacitance [rfmeas::cap_from_y11 $frequency $y11]
    list [near $frequency 2.44e9 1.0] [near $capacitance 1e-12 1e-14]
} -cleanup {
    file delete -force $folder
} -result {1 1}

test cap_from_y11-2 {an inductive admittance gives a negative capacitance} -body {
    set capacitance [rfmeas::cap_from_y11 1e9 [rfmeas::cx 0.0 -2e-3]]
    near $capacitance [expr {-2e-3/(2*acos(-1)*1e9)}] 1e-18
} -result 1

test cap_from_y11-3 {zero frequency is refused} -body {
    rfmeas::cap_from_y11 0.0 {0.0 1e-3}
} -returnCodes error -match glob -result {*frequency above zero*}

# NOISE FIGURE

test noise_figure-1 {a matched 6 dB attenuator at 290 K has a 6 dB noise figure} -setup {
    set folder [scratch_folder]
} -body {
    run_ngspice $folder attenuator.sp
    set gain_table [rfmeas::read_table [file join $folder attenuator_gain.txt]]
    set noise_table [rfmeas::read_table [file join $folder attenuator_noise.txt]]
    set gain [rfmeas::cabs [lindex [rfmeas::column $gain_table v(out)] 0]]
    set density [lindex [rfmeas::column $noise_table onoise_spectrum] 0]

    # insertion loss between 50 ohm terminations, from the EMF to load gain
    set loss_db [expr {-[rfmeas::db20 [expr {2.0*$gain}]]}]
    set figure_db [rfmeas::noise_figure_db $density $gain 50.0]
    list [near $loss_db 6.0 0.01] [near $figure_db $loss_db 0.05]
} -cleanup {
    file delete -force $folder
} -result {1 1}

test noise_figure-2 {a noiseless two-port gives 0 dB} -body {
    # the source's own noise at 290 K, carried by a gain of 0.5
    set gain 0.5
    set density [expr {sqrt(4*1.380649e-23*290.0*50.0)*$gain}]
    near [rfmeas::noise_figure_db $density $gain 50.0] 0.0 1e-9
} -result 1

test noise_figure-3 {a zero noise density is refused} -body {
    rfmeas::noise_figure_db 0.0 0.5 50.0
} -returnCodes error -match glob -result {*noise density*}

# WORST OF CORNERS

test worst-1 {min sense picks the least, low value first} -body {
    rfmeas::worst {10.2 12.7 11.5} min
} -result 10.2

test worst-2 {min sense picks the least, low value last} -body {
    rfmeas::worst {12.7 11.5 10.2} min
} -result 10.2

test worst-3 {max sense picks the greatest, high value first} -body {
    rfmeas::worst {4.6 3.9 4.1} max
} -result 4.6

test worst-4 {max sense picks the greatest, high value last} -body {
    rfmeas::worst {3.9 4.1 4.6} max
} -result 4.6

test worst-5 {negative figures keep their sign} -body {
    list [rfmeas::worst {-8.5 -12.0} max] [rfmeas::worst {-12.0 -8.5} min]
} -result {-8.5 -12.0}

test worst-6 {a NaN among the values is refused} -body {
    rfmeas::worst {4.1 NaN} max
} -returnCodes error -match glob -result {*not a number*}

test worst-7 {an empty set is refused} -body {
    rfmeas::worst {} min
} -returnCodes error -match glob -result {*no values*}

test worst-8 {an unknown sense is refused} -body {
    rfmeas::worst {1.0 2.0} typical
} -returnCodes error -match glob -result {*sense is min or max*}

# READING NGSPICE OUTPUT

test read_table-1 {a complex vector takes two columns and a real one takes one} -setup {
    set folder [scratch_folder]
    write_file [file join $folder good.txt] \
        " frequency  v(out)  v(out)  onoise\n 1.0e9  0.5  -0.25  3.0e-9\n 2.0e9  0.125  0.75  4.0e-9\n"
} -body {
    set table [rfmeas::read_table [file join $folder good.txt]]
    list [rfmeas::column $table frequency] [rfmeas::column $table v(out)] [rfmeas::column $table onoise]
} -cleanup {
    file delete -force $folder
} -result {{1000000000.0 2000000000.0} {{0.5 -0.25} {0.125 0.75}} {3e-9 4e-9}}

test read_table-2 {the garbled file fails} -body {
    rfmeas::read_table [file join $case_folder garbled.txt]
} -returnCodes error -match glob -result {rfmeas: *garbled.txt row *}

# Each garbled row is read alone after the good first row, so every fault is caught by itself.
set garbled_lines [split [string trimright [read [set handle [open [file join $case_folder garbled.txt]]]] "\n"] "\n"]
close $handle
foreach {number fault} {3 {two numbers run together} 4 {a text token} 5 {a short row} 6 {a nan}} {
    test read_table-$number "a row with $fault fails" -setup {
        set folder [scratch_folder]
        write_file [file join $folder one_fault.txt] \
            [join [list [lindex $garbled_lines 0] [lindex $garbled_lines 1] [lindex $garbled_lines $number-1]] "\n"]
    } -body {
        rfmeas::read_table [file join $folder one_fault.txt]
    } -cleanup {
        file delete -force $folder
    } -returnCodes error -match glob -result {rfmeas: *one_fault.txt row 2 *}
}

test read_table-7 {a missing file fails} -body {
    rfmeas::read_table [file join $case_folder no_such_table.txt]
} -returnCodes error -match glob -result {rfmeas: no table at *}

test read_table-8 {a header without rows fails} -setup {
    set folder [scratch_folder]
    write_file [file join $folder header_only.txt] " frequency  v(out)  v(out)\n"
} -body {
    rfmeas::read_table [file join $folder header_only.txt]
} -cleanup {
    file delete -force $folder
} -returnCodes error -match glob -result {*no data rows*}

test read_table-9 {a table without a header fails} -setup {
    set folder [scratch_folder]
    write_file [file join $folder no_header.txt] " 1.0e9  0.5  -0.25\n 2.0e9  0.125  0.75\n"
} -body {
    rfmeas::read_table [file join $folder no_header.txt]
} -cleanup {
    file delete -force $folder
} -returnCodes error -match glob -result {*no header*}

test column-1 {a vector that the table lacks fails} -body {
    rfmeas::column [dict create frequency {1e9}] v(in)
} -returnCodes error -match glob -result {*has no vector v(in)}

# TWO-PORT CONVERSION

test s_from_y-1 {a 30 ohm series resistor} -body {
    set conductance [expr {1.0/30.0}]
    lassign [rfmeas::s_from_y [rfmeas::cx $conductance] [rfmeas::cx -$conductance] \
                 [rfmeas::cx -$conductance] [rfmeas::cx $conductance] 50.0] s11 s12 s21 s22
    list [near_complex $s11 [rfmeas::cx [expr {30.0/130.0}]] 1e-12] \
         [near_complex $s21 [rfmeas::cx [expr {100.0/130.0}]] 1e-12] \
         [near_complex $s12 $s21 1e-12] [near_complex $s22 $s11 1e-12]
} -result {1 1 1 1}

test s_from_y-2 {100 ohm shunt at port 1, then 30 ohm in series} -body {
    # port 1 sees 100 ohm in parallel with 30 + 50 ohm, that is 44.44 ohm
    set series [expr {1.0/30.0}]
    lassign [rfmeas::s_from_y [rfmeas::cx [expr {0.01 + $series}]] [rfmeas::cx -$series] \
                 [rfmeas::cx -$series] [rfmeas::cx $series] 50.0] s11 s12 s21 s22
    list [near_complex $s11 [rfmeas::cx [expr {-1.0/17.0}]] 1e-12] \
         [near_complex $s21 [rfmeas::cx [expr {10.0/17.0}]] 1e-12] \
         [near_complex $s12 $s21 1e-12]
} -result {1 1 1}

test s_from_y-3 {a 1 pF shunt capacitor alone on port 1} -body {
    set admittance [rfmeas::cx 0.0 [expr {2*acos(-1)*2.44e9*1e-12}]]
    lassign [rfmeas::s_from_y $admittance {0.0 0.0} {0.0 0.0} {0.0 0.0} 50.0] s11 s12 s21 s22
    set expected [rfmeas::gamma [rfmeas::cdiv {1.0 0.0} $admittance]]
    list [near_complex $s11 $expected 1e-12] [expr {[lindex $s11 1] < 0.0}] \
         [near_complex $s21 {0.0 0.0} 1e-12] [near_complex $s22 {1.0 0.0} 1e-12]
} -result {1 1 1 1}

test mu-1 {a matched 6 dB pi attenuator has mu equal to its power loss} -body {
    set k [expr {pow(10.0, 6.0/20.0)}]
    set shunt [expr {($k - 1.0)/(50.0*($k + 1.0))}]
    set series [expr {2.0*$k/(50.0*($k*$k - 1.0))}]
    lassign [rfmeas::s_from_y [rfmeas::cx [expr {$shunt + $series}]] [rfmeas::cx -$series] \
                 [rfmeas::cx -$series] [rfmeas::cx [expr {$shunt + $series}]] 50.0] s11 s12 s21 s22
    list [near [rfmeas::cabs $s11] 0.0 1e-12] [near_complex $s21 [rfmeas::cx [expr {1.0/$k}]] 1e-12] \
         [near [rfmeas::mu $s11 $s12 $s21 $s22] [expr {$k*$k}] 1e-9]
} -result {1 1 1}

test mu-2 {a unilateral two-port with a reflecting output is below 1} -body {
    # unilateral with |S22| = 1.2, so mu is 1/|S22|
    set value [rfmeas::mu {0.5 0.0} {0.0 0.0} {4.0 0.0} {1.2 0.0}]
    near $value [expr {1.0/1.2}] 1e-12
} -result 1

# REFLECTION AND DECIBELS

test gamma-1 {100 ohm and 25 ohm loads reflect one third with opposite signs} -body {
    list [near_complex [rfmeas::gamma {100.0 0.0}] {0.333333333333 0.0} 1e-9] \
         [near_complex [rfmeas::gamma {25.0 0.0}] {-0.333333333333 0.0} 1e-9]
} -result {1 1}

test gamma-2 {a 50 + j50 ohm load} -body {
    near_complex [rfmeas::gamma {50.0 50.0}] {0.2 0.4} 1e-12
} -result 1

test port-impedance-1 {a port at 2/3 V from 1 V behind 50 ohm is 100 ohm, at 1/3 V it is 25 ohm} -body {
    list [near_complex [rfmeas::port_impedance {0.666666666667 0.0}] {100.0 0.0} 1e-6] \
         [near_complex [rfmeas::port_impedance {0.333333333333 0.0}] {25.0 0.0} 1e-6]
} -result {1 1}

test db20-1 {one third is -9.54 dB and a factor of 10 is 20 dB} -body {
    list [near [rfmeas::db20 [expr {1.0/3.0}]] -9.5424 1e-4] [near [rfmeas::db20 10.0] 20.0 1e-12]
} -result {1 1}

test db20-2 {zero has no decibels} -body {
    rfmeas::db20 0.0
} -returnCodes error -match glob -result {*no decibels*}

# GAIN AND S11 OVER THE BAND
# In band: 100 ohm and 75 ohm at the pad, gains of 4 and 2. Out of band: a worse row that must
# be left out.
test band_gain_s11-1 {the least gain and the greatest S11 in band, out-of-band rows ignored} -setup {
    set folder [scratch_folder]
    write_file [file join $folder band.txt] [join {
        " frequency  v(rfin)  v(rfin)  v(rfout)  v(rfout)"
        " 2.42e9  0.666666666667  0.0  4.0  0.0"
        " 2.45e9  0.6  0.0  0.0  2.0"
        " 3.0e9  0.99  0.0  0.1  0.0"
    } "\n"]\n
} -body {
    lassign [rfmeas::band_gain_s11 [rfmeas::read_table [file join $folder band.txt]] 2.4e9 2.4835e9] gain s11
    list [near $gain [expr {20*log10(2.0) - 6.0}] 1e-9] [near $s11 [expr {20*log10(1.0/3.0)}] 1e-6]
} -cleanup {
    file delete -force $folder
} -result {1 1}

test band_gain_s11-2 {a band with no rows fails} -setup {
    set folder [scratch_folder]
    write_file [file join $folder band.txt] " frequency  v(rfin)  v(rfin)  v(rfout)  v(rfout)\n 3.0e9  0.5  0.1  1.0  0.0\n"
} -body {
    rfmeas::band_gain_s11 [rfmeas::read_table [file join $folder band.txt]] 2.4e9 2.4835e9
} -cleanup {
    file delete -force $folder
} -returnCodes error -match glob -result {rfmeas: *}

# LEAST MU OVER A SWEEP
# Rows of a matched attenuator (mu equal to its power loss) and one unilateral row with
# |S22| = 1.25, whose mu is 0.8. The sweep runs from 10 MHz to 20 GHz.

proc mu_table {path rows} {
    set lines [list " frequency  s_1_1 s_1_1 s_1_2 s_1_2 s_2_1 s_2_1 s_2_2 s_2_2"]
    foreach row $rows { lappend lines " $row" }
    write_file $path "[join $lines \n]\n"
}

set attenuator_row {0.0 0.0 0.5 0.0 0.5 0.0 0.0 0.0}
set reflecting_row {0.5 0.0 0.0 0.0 4.0 0.0 1.25 0.0}

test least_mu-1 {a 6 dB attenuator reads mu 4, and the reflecting row reads 0.8, low row last} -setup {
    set folder [scratch_folder]
    mu_table [file join $folder sp.txt] [list "1e7 $attenuator_row" "1e9 $attenuator_row" "2e10 $reflecting_row"]
} -body {
    set table [rfmeas::read_table [file join $folder sp.txt]]
    list [near [rfmeas::least_mu $table 1e7 2e10] 0.8 1e-12] [near [rfmeas::least_mu $table 1e7 1e9] 4.0 1e-12]
} -cleanup {
    file delete -force $folder
} -result {1 1}

test least_mu-2 {the low row is found first in the sweep too} -setup {
    set folder [scratch_folder]
    mu_table [file join $folder sp.txt] [list "1e7 $reflecting_row" "1e9 $attenuator_row" "2e10 $attenuator_row"]
} -body {
    set table [rfmeas::read_table [file join $folder sp.txt]]
    list [near [rfmeas::least_mu $table 1e7 2e10] 0.8 1e-12] [near [rfmeas::least_mu $table 1e9 2e10] 4.0 1e-12]
} -cleanup {
    file delete -force $folder
} -result {1 1}

test least_mu-3 {a sweep that stops short of the band fails} -setup {
    set folder [scratch_folder]
    mu_table [file join $folder sp.txt] [list "1e7 $attenuator_row" "1e9 $attenuator_row"]
} -body {
    rfmeas::least_mu [rfmeas::read_table [file join $folder sp.txt]] 1e7 2e10
} -cleanup {
    file delete -force $folder
} -returnCodes error -match glob -result {rfmeas: the sweep covers *}

test least_mu-4 {a table without S-parameters fails} -body {
    rfmeas::least_mu [rfmeas::read_table [file join $case_folder garbled.txt]] 1e7 2e10
} -returnCodes error -match glob -result {rfmeas: *}

test least_mu-5 {a table that lacks s_2_2 fails} -setup {
    set folder [scratch_folder]
    write_file [file join $folder sp.txt] " frequency  s_1_1 s_1_1 s_1_2 s_1_2 s_2_1 s_2_1\n 1e7 0 0 0.5 0 0.5 0\n 2e10 0 0 0.5 0 0.5 0\n"
} -body {
    rfmeas::least_mu [rfmeas::read_table [file join $folder sp.txt]] 1e7 2e10
} -cleanup {
    file delete -force $folder
} -returnCodes error -match glob -result {rfmeas: the table has no vector s_2_2}

cleanupTests
