# usage: tclsh scripts/front_end_tones.tcl two_tone|p1db
# A command bench of scripts/recorded_runs.toml, run by make two_tone and make p1db.
set root [file normalize [pwd]]
source [file join $root tcl rfmeas.tcl]
source [file join $root tcl model_fit.tcl]
source [file join $root tcl textfile.tcl]

set mode [lindex $argv 0]
if {$mode ni {two_tone p1db}} { error "front_end_tones: give two_tone or p1db, not '$mode'" }
foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
    if {![info exists ::env($name)]} { error "front_end_tones: $name is not set" }
}
set run_dir [file normalize $::env(SIGNOFF_DIR)]
set header [file normalize $::env(SIGNOFF_HEADER)]
set netlist [file normalize $::env(SIGNOFF_NETLIST)]

# DECKS
set replica "xreplica rfout vss board_replica"
set linear "rreplica rfout vss 50k"

proc amplitude {tone_dbm} { expr {sqrt(8.0*50.0*1e-3*10**($tone_dbm/10.0))} }

# One deck a run, with the corner's header and the front end's cells after the title line.
proc write_run {name tone_dbm tones load reltol stop} {
    set text [read_file [file join $::root scripts front_end_tones.sp]]
    set lines {}
    foreach line [split $text "\n"] {
        if {[regexp {^\.include\s+(\S+)$} $line -> path]} { set line ".include \"[file join $::root $path]\"" }
        lappend lines $line
    }
    set text [join [linsert $lines 1 ".include \"$::header\"" ".include \"$::netlist\""] "\n"]
    lassign $tones low high
    set high_amplitude [expr {$high eq "" ? 0.0 : [amplitude $tone_dbm]}]
    if {$high eq ""} { set high [expr {$low + 20e6}] }
    set text [string map [list @tone_dbm@ $tone_dbm @amplitude_low@ [amplitude $tone_dbm] @low@ $low \
                              @amplitude_high@ $high_amplitude @high@ $high @load@ $load \
                              @reltol@ $reltol @stop@ $stop @table@ $name.txt] $text]
    if {[regexp {@[a-z_]+@} $text placeholder]} { error "front_end_tones: $name keeps $placeholder" }
    write_file [file join $::run_dir $name.sp] $text
}

# Runs two decks at a time, and reads each run's log and its transient's CPU time.
proc simulate {names} {
    while {[llength $names] > 0} {
        set batch [lrange $names 0 1]
        set names [lrange $names 2 end]
        set command [join [lmap name $batch {format "ngspice -b %s.sp > %s.log 2>&1 &" $name $name}] " "]
        exec sh -c "cd '$::run_dir' || exit 1; $command wait"
        foreach name $batch {
            set log [model_fit::check_log [file join $::run_dir $name.log]]
            if {![regexp {Total analysis time \(seconds\) = (\S+)} $log -> seconds]} {
                error "front_end_tones: $name.log gives no analysis time"
            }
            set ::cpu($name) [model_fit::number $seconds "analysis time"]
        }
    }
}

# The output every 5 ps from start to stop, resampled from the simulator's time points.
proc samples {name start stop} {
    set table [rfmeas::read_table [file join $::run_dir $name.txt]]
    set count [expr {round(($stop - $start)/5e-12) + 1}]
    model_fit::resample [rfmeas::column $table time] [rfmeas::column $table out] $start 5e-12 $count
}

proc report {name value} { rfmeas::report $name $value }

# TWO TONES
# 2.44 and 2.46 GHz, read over 20 to 70 ns, which holds whole periods of the tones and of
# their third- and fifth-order products. Two levels in the small-signal range with the
# replica, the upper one again at a tenth of the corner's reltol, and the upper one into
# 50 kohm for the LNA alone.
if {$mode eq "two_tone"} {
    set runs {
        low_replica   -45.0 replica 1e-4
        high_replica  -40.0 replica 1e-4
        fine_replica  -40.0 replica 1e-5
        high_linear   -40.0 linear  1e-4
    }
    set names {}
    foreach {name tone_dbm load reltol} $runs {
        write_run $name $tone_dbm {2.44e9 2.46e9} [set $load] $reltol 70n
        set level($name) $tone_dbm
        lappend names $name
    }
    simulate $names
    foreach name $names {
        lassign [samples $name 20e-9 70e-9] times outputs
        set amplitudes($name) [model_fit::two_tone $times $outputs 2.44e9 2.46e9]
        set iip3($name) [model_fit::two_tone_iip3 $level($name) $amplitudes($name)]
    }

    set tolerance [expr {abs($iip3(fine_replica) - $iip3(high_replica))}]
    if {$tolerance > 0.5} {
        error "front_end_tones: IIP3 reads [format %.2f $iip3(high_replica)] dBm and [format %.2f $iip3(fine_replica)] dBm at a tenth of reltol"
    }
    set slopes {}
    foreach side {low high} {
        lappend slopes [model_fit::slope $level(low_replica) [dict get $amplitudes(low_replica) im3_$side] \
                                         $level(high_replica) [dict get $amplitudes(high_replica) im3_$side]]
    }
    set im5_below {}
    foreach side {low high} {
        lappend im5_below [rfmeas::db20 [expr {[dict get $amplitudes(high_replica) im3_$side]/[dict get $amplitudes(high_replica) im5_$side]}]]
    }

    report iip3_dbm $iip3(high_replica)
    report iip3_low_level_dbm $iip3(low_replica)
    report iip3_fine_dbm $iip3(fine_replica)
    report reltol_difference_db $tolerance
    report im3_slope [expr {0.5*([lindex $slopes 0] + [lindex $slopes 1])}]
    report im5_below_im3_db [tcl::mathfunc::min {*}$im5_below]
    report iip3_linear_load_dbm $iip3(high_linear)
    foreach name $names { report cpu_${name}_s $cpu($name) }
}

# INPUT P1DB
# One tone at 2.44 GHz with the replica, read over 20 to 45 ns, 61 whole periods. The gain at
# -40 dBm is the small-signal gain.
if {$mode eq "p1db"} {
    set levels {-40.0 -26.0 -22.0 -19.0 -16.0 -13.0}
    set names {}
    foreach tone_dbm $levels {
        set name p1db_[string map {- m .0 ""} $tone_dbm]
        write_run $name $tone_dbm {2.44e9} $replica 1e-4 45n
        lappend names $name
    }
    simulate $names
    set gains {}
    foreach name $names tone_dbm $levels {
        lassign [samples $name 20e-9 45e-9] times outputs
        set output [rfmeas::cabs [model_fit::tone $times $outputs 2.44e9]]
        lappend gains [expr {[rfmeas::db20 [expr {$output/[amplitude $tone_dbm]}]] - 6.0}]
    }
    report p1db_dbm [model_fit::compression_dbm $levels $gains]
    foreach name $names gain $gains { report gain_${name}_db $gain }
    set total 0.0
    foreach name $names { set total [expr {$total + $cpu($name)}] }
    report cpu_total_s $total
}
