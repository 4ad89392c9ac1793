package require tcltest
namespace import -force ::tcltest::*

set model_test_folder [file dirname [file normalize [info script]]]
set model_case_folder [file join $model_test_folder cases]
source [file join $model_test_folder .. tcl rfmeas.tcl]
source [file join $model_test_folder .. tcl model_fit.tcl]

proc model_scratch {} {
    set base /tmp
    if {[info exists ::env(TMPDIR)] && [file isdirectory $::env(TMPDIR)]} { set base $::env(TMPDIR) }
    set folder [file join $base model_fit_test_[pid]_[clock clicks]]
    file mkdir $folder
    set handle [open [file join $folder .spiceinit] w]
    puts $handle "set num_threads=1"
    close $handle
    return $folder
}

proc model_near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# TRANSFER

# A known core: i = 4.4 mA + gm v + gds u + 0.012 v^2 + g3 v^3 + 5e-4 v u + 3e-5 u^3 on a grid
# of v and u around the bias.
proc model_transfer_case {gm g3 {garble {}}} {
    set vgs {}
    set vds {}
    set id {}
    for {set k -10} {$k <= 10} {incr k} {
        for {set j -5} {$j <= 5} {incr j} {
            set v [expr {0.004*$k}]
            set u [expr {0.04*$j}]
            lappend vgs [expr {0.66 + $v}]
            lappend vds [expr {1.17 + $u}]
            lappend id [expr {4.4e-3 + $gm*$v + 1e-4*$u + 0.012*$v*$v + $g3*$v*$v*$v + 5e-4*$v*$u + 3e-5*$u*$u*$u}]
        }
    }
    if {$garble ne ""} { lset id 7 $garble }
    model_fit::transfer $vgs $vds $id 0.66 1.17
}

test transfer-1 {a compressive cubic returns its gm, g2 and g3} -body {
    set fit [model_transfer_case 35e-3 -2.8e-3]
    list [model_near [dict get $fit gm] 35e-3 1e-8] [model_near [dict get $fit c20] 0.012 1e-6] \
         [model_near [dict get $fit c30] -2.8e-3 1e-5] [model_near [dict get $fit c11] 5e-4 1e-7] \
         [model_near [dict get $fit c03] 3e-5 1e-8] [model_near [dict get $fit c02] 0.0 1e-8]
} -result {1 1 1 1 1 1}

test transfer-2 {an expansive cubic keeps its sign} -body {
    set fit [model_transfer_case 20e-3 5.0e-3]
    list [model_near [dict get $fit gm] 20e-3 1e-8] [model_near [dict get $fit c30] 5.0e-3 1e-5]
} -result {1 1}

test transfer-3 {a falling current is refused} -body {
    model_transfer_case -35e-3 0.0
} -returnCodes error -match glob -result {*not above zero*}

test transfer-4 {a garbled current fails} -body {
    model_transfer_case 35e-3 -2.8e-3 nan
} -returnCodes error -match glob -result {*not a finite number*}

test transfer-5 {a drain voltage missing from the table fails} -body {
    model_fit::transfer {0.64 0.65 0.66} {1.17 1.17} {1e-3 2e-3 3e-3} 0.65 1.17
} -returnCodes error -match glob -result {*2 drain*}

# CHARGE

# A charge q = 2e-13 v^2 - 5e-14 v u + 1e-14 u^3 has slopes 4e-13 v - 5e-14 u against v and
# -5e-14 v + 3e-14 u^2 against u, each on top of the linear capacitances at the bias.
proc model_charge_case {{drop_centre 0}} {
    set points {}
    foreach v {-0.04 0.0 0.04} {
        foreach u {-0.2 0.0 0.2} {
            if {$drop_centre && $v == 0.0 && $u == 0.0} continue
            lappend points [list $v $u [expr {220e-15 + 4e-13*$v - 5e-14*$u}] [expr {110e-15 - 5e-14*$v + 3e-14*$u*$u}]]
        }
    }
    return $points
}

test charge-1 {a known charge returns its terms} -body {
    set fit [model_fit::charge [model_charge_case]]
    list [model_near [dict get $fit c20] 2e-13 1e-20] [model_near [dict get $fit c11] -5e-14 1e-20] \
         [model_near [dict get $fit c03] 1e-14 1e-20] [model_near [dict get $fit c30] 0.0 1e-20]
} -result {1 1 1 1}

test charge-2 {points with no point at the bias fail} -body {
    model_fit::charge [model_charge_case 1]
} -returnCodes error -match glob -result {*no point at the bias*}

test charge-3 {a garbled slope fails} -body {
    set points [model_charge_case]
    lset points 2 3 1.1e-13x
    model_fit::charge $points
} -returnCodes error -match glob -result {*not a finite number*}

test least_squares-1 {a line through three points} -body {
    set fit [model_fit::least_squares {{1 0} {1 1} {1 2}} {1.0 3.0 5.0}]
    list [model_near [lindex $fit 0] 1.0 1e-12] [model_near [lindex $fit 1] 2.0 1e-12]
} -result {1 1}

test least_squares-2 {an unknown in no row fails} -body {
    model_fit::least_squares {{1 0} {1 0} {1 0}} {1.0 3.0 5.0}
} -returnCodes error -match glob -result {*in no row*}

# PATH RESISTANCE

test resistance-1 {0.273 ohm from its drops} -body {
    model_near [model_fit::resistance {0.01 0.1 1.0} {0.00273 0.0273 0.273}] 0.273 1e-12
} -result 1

test resistance-2 {a drop that bends fails} -body {
    model_fit::resistance {0.01 0.1 1.0} {0.00273 0.0273 0.35}
} -returnCodes error -match glob -result {*off the line*}

test resistance-3 {a missing drop fails} -body {
    model_fit::resistance {0.01 0.1 1.0} {0.00273 0.0273}
} -returnCodes error -match glob -result {*at least two currents*}

# GAIN ERROR

test gain_error-1 {20.0 dB against 20.8 dB is 0.8 dB} -body {
    model_near [model_fit::gain_error_db 20.0 20.8] 0.8 1e-12
} -result 1

test gain_error-2 {20.8 dB against 20.0 dB is 0.8 dB} -body {
    model_near [model_fit::gain_error_db 20.8 20.0] 0.8 1e-12
} -result 1

test gain_error-3 {a missing gain fails} -body {
    model_fit::gain_error_db "" 20.0
} -returnCodes error -match glob -result {*model gain*}

test gain_error-4 {a garbled transistor gain fails} -body {
    model_fit::gain_error_db 20.0 16.7x
} -returnCodes error -match glob -result {*transistor gain*}

# ADMITTANCE MATRIX

test admittance_matrix-1 {a transconductance with a gate-source capacitor in ngspice} -setup {
    set folder [model_scratch]
    file copy [file join $model_case_folder model_matrix.sp] $folder
    set here [pwd]
    cd $folder
    exec ngspice -b model_matrix.sp >& ngspice.log
    cd $here
} -body {
    set columns {}
    foreach terminal {gate source drain} {
        set table [rfmeas::read_table [file join $folder model_y_$terminal.txt]]
        set column {}
        foreach other {gate source drain} { lappend column $other [lindex [rfmeas::column $table i_$other] 0] }
        lappend columns $terminal $column
    }
    set y [model_fit::admittance_matrix $columns {gate g source s drain d} 2.44e9]
    list [model_near [dict get $y ydg_g] 10e-3 1e-9] [model_near [dict get $y yds_g] -10e-3 1e-9] \
         [model_near [dict get $y ysg_g] -10e-3 1e-9] [model_near [dict get $y ydd_g] 0.5e-3 1e-9] \
         [model_near [dict get $y ygg_c] 1e-12 1e-16] [model_near [dict get $y ygs_c] -1e-12 1e-16] \
         [model_near [dict get $y ydg_c] 0.0 1e-16]
} -cleanup {
    file delete -force $folder
} -result {1 1 1 1 1 1 1}

# PARTS

test coil-1 {4 nH with 6.13 ohm and 30 fF across it} -body {
    set omega [expr {2*acos(-1)*2.44e9}]
    set series [rfmeas::cdiv {1.0 0.0} [list 6.13 [expr {$omega*4e-9}]]]
    set admittance [rfmeas::cadd $series [list 0.0 [expr {$omega*30e-15}]]]
    lassign [model_fit::coil $admittance 2.44e9 30e-15] inductance resistance
    list [model_near $inductance 4e-9 1e-15] [model_near $resistance 6.13 1e-9]
} -result {1 1}

test coil-2 {a capacitive admittance is no coil} -body {
    model_fit::coil {1e-4 5e-3} 2.44e9 30e-15
} -returnCodes error -match glob -result {*not inductive*}

test series_rc-1 {100 ohm in series with 1.6 pF} -body {
    set omega [expr {2*acos(-1)*2.44e9}]
    set admittance [rfmeas::cdiv {1.0 0.0} [list 100.0 [expr {-1.0/($omega*1.6e-12)}]]]
    lassign [model_fit::series_rc $admittance 2.44e9] resistance capacitance
    list [model_near $resistance 100.0 1e-9] [model_near $capacitance 1.6e-12 1e-21]
} -result {1 1}

test series_rc-2 {an inductive admittance is refused} -body {
    model_fit::series_rc {1e-3 -5e-3} 2.44e9
} -returnCodes error -match glob -result {*not capacitive*}

test capacitance-1 {850 fF from its admittance} -body {
    set admittance [list 0.0 [expr {2*acos(-1)*2.44e9*850e-15}]]
    model_near [model_fit::capacitance $admittance 2.44e9] 850e-15 1e-20
} -result 1

test gamma-1 {a drain noise of 4kT 1.5 gm gives 1.5} -body {
    set density [expr {sqrt(4*1.380649e-23*300.15*1.5*35e-3)}]
    model_near [model_fit::gamma $density 35e-3 27.0] 1.5 1e-9
} -result 1

test gamma-2 {a zero noise density is refused} -body {
    model_fit::gamma 0.0 35e-3 27.0
} -returnCodes error -match glob -result {*above zero*}

# CLAMP I-V

proc model_clamp_case {} {
    set known [dict create is 1e-15 n 1.1 rs 0.3 beta 0.08 vth 0.35]
    set vt [model_fit::thermal_voltage 27.0]
    set currents {}
    set voltages {}
    foreach current {5e-5 1e-4 2e-4 5e-4 1e-3 2e-3 5e-3 1e-2 2e-2 5e-2 0.1 0.2 0.4 0.6 0.8 1.0 1.2 1.33} {
        lappend currents $current
        lappend voltages [model_fit::clamp_voltage $known $current $vt]
    }
    list $known $currents $voltages
}

test clamp-1 {a known junction and channel are fitted to within 5 mV} -body {
    lassign [model_clamp_case] known currents voltages
    set fit [model_fit::clamp $currents $voltages 27.0]
    set vt [model_fit::thermal_voltage 27.0]
    set worst 0.0
    foreach current $currents voltage $voltages {
        set worst [expr {max($worst, abs([model_fit::clamp_voltage $fit $current $vt] - $voltage))}]
    }
    list [expr {$worst < 5e-3}] [expr {[lindex $voltages end] > 0.6}]
} -result {1 1}

test clamp-2 {the clamp voltage at 1.33 A includes rs} -body {
    set vt [model_fit::thermal_voltage 27.0]
    set high [model_fit::clamp_voltage [dict create is 1e-15 n 1.0 rs 1.0 beta 0.0 vth 0.5] 1.33 $vt]
    set low [model_fit::clamp_voltage [dict create is 1e-15 n 1.0 rs 0.5 beta 0.0 vth 0.5] 1.33 $vt]
    model_near [expr {$high - $low}] 0.665 1e-6
} -result 1

test clamp-3 {too few points fail} -body {
    model_fit::clamp {1e-3 1e-2 0.1} {0.5 0.7 0.9} 27.0
} -returnCodes error -match glob -result {*at least 8*}

test clamp-4 {a reversed current fails} -body {
    model_fit::clamp {1e-3 2e-3 5e-3 1e-2 2e-2 5e-2 0.1 -0.2} {0.5 0.55 0.6 0.7 0.75 0.8 0.9 1.0} 27.0
} -returnCodes error -match glob -result {*not above zero*}

# TWO TONES

# Two tones of amplitude a through y = gain x + cubic x^3 give a product of 3/4 cubic a^3 next
# to each tone, so the input IP3 amplitude is sqrt(4 gain / (3 |cubic|)).
test iip3-1 {two tones through a known cubic} -body {
    set gain 10.0
    set cubic -40.0
    set amplitude 0.005
    set times {}
    set outputs {}
    for {set k 0} {$k <= 5000} {incr k} {
        set time [expr {20e-9 + $k*20e-12}]
        set x [expr {$amplitude*(sin(2*acos(-1)*2.43e9*$time) + sin(2*acos(-1)*2.45e9*$time))}]
        lappend times $time
        lappend outputs [expr {$gain*$x + $cubic*$x*$x*$x}]
    }
    set tone_dbm [expr {10*log10($amplitude*$amplitude/(8*50)/1e-3)}]
    set fundamental [rfmeas::cabs [model_fit::tone $times $outputs 2.43e9]]
    set product [rfmeas::cabs [model_fit::tone $times $outputs 2.41e9]]
    set expected [expr {10*log10(4*$gain/(3*abs($cubic))/(8*50)/1e-3)}]
    list [model_near $product [expr {0.75*abs($cubic)*$amplitude**3}] 1e-9] \
         [model_near [model_fit::iip3_dbm $tone_dbm $fundamental $product] $expected 0.05]
} -result {1 1}

# Two tones at 2.44 and 2.46 GHz through y = gain x + cubic x^3 + fifth x^5, sampled over 50 ns.
proc model_two_tone_case {gain cubic amplitude {fifth 0.0}} {
    set times {}
    set outputs {}
    for {set k 0} {$k <= 12000} {incr k} {
        set time [expr {10e-9 + $k*5e-12}]
        set x [expr {$amplitude*(sin(2*acos(-1)*2.44e9*$time) + sin(2*acos(-1)*2.46e9*$time))}]
        lappend times $time
        lappend outputs [expr {$gain*$x + $cubic*$x**3 + $fifth*$x**5}]
    }
    list $times $outputs
}

test two_tone-1 {the products of a known cubic on both sides, and no fifth-order product} -body {
    lassign [model_two_tone_case 10.0 -40.0 0.005] times outputs
    lassign [model_fit::window $times $outputs 20e-9 70e-9] times outputs
    set amplitudes [model_fit::two_tone $times $outputs 2.44e9 2.46e9]
    set tone_dbm [expr {10*log10(0.005**2/(8*50)/1e-3)}]
    set expected [expr {10*log10(4*10.0/(3*40.0)/(8*50)/1e-3)}]
    list [model_near [dict get $amplitudes im3_low] [expr {0.75*40.0*0.005**3}] 1e-9] \
         [model_near [dict get $amplitudes im3_high] [expr {0.75*40.0*0.005**3}] 1e-9] \
         [expr {[dict get $amplitudes im5_low] < 1e-9}] \
         [model_near [model_fit::two_tone_iip3 $tone_dbm $amplitudes] $expected 0.05]
} -result {1 1 1 1}

test two_tone-2 {a fifth-order term shows beside the third-order product} -body {
    lassign [model_two_tone_case 10.0 0.0 0.005 1000.0] times outputs
    lassign [model_fit::window $times $outputs 20e-9 70e-9] times outputs
    set amplitudes [model_fit::two_tone $times $outputs 2.44e9 2.46e9]
    model_near [dict get $amplitudes im5_low] [expr {10.0/16.0*1000.0*0.005**5}] 1e-12
} -result 1

test two_tone-3 {tones given in the wrong order fail} -body {
    lassign [model_two_tone_case 10.0 -40.0 0.005] times outputs
    model_fit::two_tone $times $outputs 2.46e9 2.44e9
} -returnCodes error -match glob -result {*not above*}

# A 2.44 GHz sine sampled at steps of 3 and 7 ps in turn, read every 5 ps.
proc model_uneven_sine {} {
    set times {}
    set values {}
    set time 0.0
    for {set k 0} {$k < 400} {incr k} {
        lappend times $time
        lappend values [expr {sin(2*acos(-1)*2.44e9*$time)}]
        set time [expr {$time + ($k % 2 ? 7e-12 : 3e-12)}]
    }
    list $times $values
}

test resample-1 {an uneven sine is read within 1e-6 of itself} -body {
    lassign [model_uneven_sine] times values
    lassign [model_fit::resample $times $values 10e-12 5e-12 300] resampled_times resampled
    set worst 0.0
    foreach time $resampled_times value $resampled {
        set worst [expr {max($worst, abs($value - sin(2*acos(-1)*2.44e9*$time)))}]
    }
    list [expr {$worst < 1e-6}] [llength $resampled] [model_near [lindex $resampled_times end] [expr {10e-12 + 299*5e-12}] 1e-20]
} -result {1 300 1}

test resample-2 {times that do not rise fail} -body {
    model_fit::resample {0 1e-12 1e-12 2e-12 3e-12} {0 1 2 3 4} 0 1e-12 3
} -returnCodes error -match glob -result {*do not rise*}

test resample-3 {a window past the samples fails} -body {
    lassign [model_uneven_sine] times values
    model_fit::resample $times $values 0 5e-12 1000
} -returnCodes error -match glob -result {*do not cover*}

test window-1 {the window keeps both ends} -body {
    lassign [model_fit::window {0 1e-9 2e-9 3e-9} {5 6 7 8} 1e-9 2e-9] times values
    list $times $values
} -result {{1e-9 2e-9} {6 7}}

test slope-1 {a product growing 15 dB for 5 dB of input has slope 3} -body {
    model_near [model_fit::slope -45.0 1e-6 -40.0 [expr {1e-6*10**(15.0/20)}]] 3.0 1e-9
} -result 1

test slope-2 {the levels given in the other order give the same slope} -body {
    model_near [model_fit::slope -40.0 [expr {1e-6*10**(15.0/20)}] -45.0 1e-6] 3.0 1e-9
} -result 1

test slope-3 {a zero product fails} -body {
    model_fit::slope -45.0 0.0 -40.0 1e-6
} -returnCodes error -match glob -result {*above zero*}

test compression-1 {1 dB down between two levels} -body {
    model_near [model_fit::compression_dbm {-40 -25 -20 -15} {16.0 15.9 15.4 14.4}] -18.0 1e-9
} -result 1

test compression-2 {the levels in any order} -body {
    model_near [model_fit::compression_dbm {-15 -20 -40 -25} {14.4 15.4 16.0 15.9}] -18.0 1e-9
} -result 1

test compression-3 {no compression within the levels fails} -body {
    model_fit::compression_dbm {-40 -30 -20} {16.0 15.9 15.5}
} -returnCodes error -match glob -result {*less than 1 dB*}

test compression-4 {a garbled gain fails} -body {
    model_fit::compression_dbm {-40 -30 -20} {16.0 x 15.5}
} -returnCodes error -match glob -result {*not a finite number*}

test tone-1 {a window that holds no whole number of periods fails} -body {
    set times {}
    set values {}
    for {set k 0} {$k <= 100} {incr k} { lappend times [expr {$k*1e-11}]; lappend values 0.0 }
    model_fit::tone $times $values 2.43e9
} -returnCodes error -match glob -result {*not a whole number*}

test iip3-2 {a product above its tone fails} -body {
    model_fit::iip3_dbm -30.0 1e-3 2e-3
} -returnCodes error -match glob -result {*not below*}

# LOGS

test check_log-1 {a clean log passes} -body {
    model_fit::echoed [model_fit::check_log [file join $model_case_folder model_good.log]] vpad_max
} -result 3.45402

test check_log-2 {an error line fails} -body {
    model_fit::check_log [file join $model_case_folder model_error.log]
} -returnCodes error -match glob -result {*no such vector*}

test check_log-3 {a step failure fails} -body {
    model_fit::check_log [file join $model_case_folder model_timestep.log]
} -returnCodes error -match glob -result {*Timestep too small*}

test check_log-4 {a log with no analysis fails} -body {
    model_fit::check_log [file join $model_case_folder model_empty.log]
} -returnCodes error -match glob -result {*no analysis*}

test check_log-5 {a missing log fails} -body {
    model_fit::check_log [file join $model_case_folder no_such.log]
} -returnCodes error -match glob -result {*no ngspice log*}

test echoed-1 {a figure that the log lacks fails} -body {
    model_fit::echoed [model_fit::check_log [file join $model_case_folder model_good.log]] vpad_min
} -returnCodes error -match glob -result {*no line vpad_min*}
