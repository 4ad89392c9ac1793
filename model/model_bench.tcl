set root [file normalize [pwd]]
source [file join $root tcl rfmeas.tcl]
source [file join $root tcl model_fit.tcl]
source [file join $root tcl textfile.tcl]

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_TEMP SIGNOFF_CORNER} {
    if {![info exists ::env($name)]} { error "model_bench: $name is not set" }
}
set run_dir [file normalize $::env(SIGNOFF_DIR)]
set header [file normalize $::env(SIGNOFF_HEADER)]
set netlist [file normalize $::env(SIGNOFF_NETLIST)]
set celsius [model_fit::number $::env(SIGNOFF_TEMP) SIGNOFF_TEMP]
set frequency 2.44e9
set band_low 2.400e9
set band_high 2.4835e9

# DECKS AND RUNS


# A project path in an .include line is made absolute, since the decks run in the run folder.
proc absolute_includes {text} {
    set lines {}
    foreach line [split $text "\n"] {
        if {[regexp {^\.include\s+"?([^"\s]+)"?\s*$} $line -> path] && [file pathtype $path] eq "relative"} {
            set line ".include \"[file join $::root $path]\""
        }
        lappend lines $line
    }
    join $lines "\n"
}

# A deck gets the corner's header and the bench's cells after its title line.
proc write_deck {name text {substitutions {}}} {
    set text [string map $substitutions $text]
    if {[regexp {@[a-z_]+@} $text placeholder]} { error "model_bench: $name keeps the placeholder $placeholder" }
    set lines [split [absolute_includes $text] "\n"]
    set deck [join [list [lindex $lines 0] ".include \"$::header\"" ".include \"$::netlist\"" {*}[lrange $lines 1 end]] "\n"]
    write_file [file join $::run_dir $name.sp] $deck
}

proc simulate {name {folder ""}} {
    if {$folder eq ""} { set folder $::run_dir }
    set log [file join $folder $name.log]
    set here [pwd]
    cd $folder
    try {
        if {[catch {exec ngspice -b [file join $::run_dir $name.sp] > $log 2>@1} message]} {
            error "model_bench: ngspice stopped on $name: [string range $message 0 200]"
        }
    } finally {
        cd $here
    }
    model_fit::check_log $log
}

proc table {name} { rfmeas::read_table [file join $::run_dir $name] }

proc template {name} { read_file [file join $::root model $name] }

proc report {name value} { rfmeas::report $name $value }

# MODEL
# The model is compiled into the run folder, so every run uses the source as it stands.
set osdi [file join $run_dir gimclamp_front_end.osdi]
if {[catch {exec openvaf [file join $root model gimclamp_front_end.va] -o $osdi 2>@1} message] || ![file exists $osdi]} {
    error "model_bench: openvaf failed: $message"
}
set parameters [dict create]

# COILS
write_deck coils [template coils.sp]
simulate coils
set coil_dc [table coils_dc.txt]
set r_ls_dc [model_fit::first $coil_dc r_ls_dc]
set r_ld_dc [model_fit::first $coil_dc r_ld_dc]
set coil_y [table coils_y.txt]
# With the far end and the substrate grounded, the driven end sees the interwinding
# capacitance and its own substrate branch, half the substrate capacitance behind 10 ps of
# substrate resistance as in the coil cell. The model carries both, so they are taken off
# before the series branch is fitted.
foreach {coil shunt substrate} {lg 40e-15 40e-15 ls 10e-15 6e-15 ld 30e-15 30e-15} {
    set branch [rfmeas::cdiv {1.0 0.0} [rfmeas::cx [expr {10e-12/($substrate/2.0)}] [expr {-1.0/(2.0*$model_fit::pi*$frequency*$substrate/2.0)}]]]
    set admittance [rfmeas::csub [model_fit::first $coil_y y_$coil] $branch]
    lassign [model_fit::coil $admittance $frequency $shunt] inductance resistance
    dict set parameters $coil $inductance
    dict set parameters r_$coil $resistance
    dict set parameters cp_$coil $shunt
    dict set parameters csub_$coil $substrate
}

# KIT PASSIVES
write_deck passives [template passives.sp]
simulate passives
set passive_r [table passives_r.txt]
foreach name {rb rq rcas rout r_damp r_ground} {
    dict set parameters $name [model_fit::number [model_fit::first $passive_r $name] $name]
}
set passive_c [table passives_c.txt]
foreach name {cin cgs_mim ctank cc ccas c_decap c_damp c_vssrf_clamp} {
    dict set parameters $name [model_fit::capacitance [model_fit::first $passive_c $name] $frequency]
}

# WIRE LOADS
# The front end's estimated wire loads are the kit's cparasitic, scaled as the kit scales 10 fF.
set c_wire [model_fit::capacitance [model_fit::first $passive_c c_wire] $frequency]
set wire_c_scale [expr {$c_wire/10e-15}]
# The pad's own wire load is read with clamp_n in the clamp deck, so c_pad stays empty.
dict set parameters c_pad 0.0
dict set parameters c_drain [expr {10e-15*$wire_c_scale}]
dict set parameters c_out [expr {15e-15*$wire_c_scale}]
foreach name {c_rb c_rq c_rcas} {
    set rppd_end($name) [model_fit::capacitance [model_fit::first $passive_c $name] $frequency]
}
dict set parameters c_rq $rppd_end(c_rq)
dict set parameters c_cascode [expr {20e-15*$wire_c_scale + $rppd_end(c_rcas)}]

# CORE
# The charge grid spans the same gate and drain voltages as the transfer.
set grid_gate {-0.04 0.0 0.04}
set grid_drain {-0.2 0.0 0.2}
set grid {}
set point 0
foreach gate_offset $grid_gate {
    foreach drain_offset $grid_drain {
        append grid "let grid_gate = \$vgs_bias + $gate_offset\nlet grid_drain = \$drain_v + $drain_offset\n"
        append grid "alter vgate dc = \$&grid_gate\nalter vdrain dc = \$&grid_drain\n"
        foreach {driven other} {vgate vdrain vdrain vgate} {
            set side [expr {$driven eq "vgate" ? "gate" : "drain"}]
            append grid "alter $driven acmag = 1\nalter $other acmag = 0\nac lin 1 2.44e9 2.44e9\n"
            append grid "let i_gate = -i(vgate)\nlet i_drain = -i(vdrain)\nwrdata core_grid/${side}_$point.txt i_gate i_drain\n"
        }
        incr point
    }
}
write_deck core [template core.sp] [list @r_ls_dc@ $r_ls_dc @r_ld_dc@ $r_ld_dc @grid@ [string trimright $grid]]
simulate core
set bias [table core_bias.txt]
set vgs_bias [model_fit::first $bias vgs]
set id_bias [model_fit::first $bias id]
dict set parameters idd $id_bias
dict set parameters v_drain_op [model_fit::first $bias drain_v]
dict set parameters v_cascode_op [model_fit::first $bias cascode_v]
# The bias block's clamp holds the cascode gate. Its current and slope at the bias, with rcas
# taken off the node's slope, hold the model's cascode node at the same voltage.
dict set parameters i_cascode_clamp [model_fit::first $bias cascode_clamp_i]
dict set parameters g_cascode_clamp [expr {[model_fit::first $bias cascode_node_g] - 1.0/[dict get $parameters rcas]}]
dict set parameters r_iref [expr {[model_fit::first $bias iref_v]/100e-6}]
set vds_bias [model_fit::first $bias vds]
set transfer [table core_dc.txt]
set core_fit [model_fit::transfer [rfmeas::column $transfer vgs] [rfmeas::column $transfer vds] [rfmeas::column $transfer id] $vgs_bias $vds_bias]
set gm [dict get $core_fit gm]
dict set parameters gm $gm
set charge_points {drain {} gate {}}
set omega [expr {2.0*$model_fit::pi*$frequency}]
set point 0
foreach gate_offset $grid_gate {
    foreach drain_offset $grid_drain {
        set by_gate [table core_grid/gate_$point.txt]
        set by_drain [table core_grid/drain_$point.txt]
        foreach terminal {drain gate} {
            set slope_v [expr {[lindex [model_fit::first $by_gate i_$terminal] 1]/$omega}]
            set slope_u [expr {[lindex [model_fit::first $by_drain i_$terminal] 1]/$omega}]
            dict lappend charge_points $terminal [list $gate_offset $drain_offset $slope_v $slope_u]
        }
        incr point
    }
}
set drain_charge [model_fit::charge [dict get $charge_points drain]]
set gate_charge [model_fit::charge [dict get $charge_points gate]]
foreach term $model_fit::core_terms {
    dict set parameters i[join $term ""] [dict get $core_fit c[join $term ""]]
}
foreach term $model_fit::charge_terms {
    dict set parameters qd[join $term ""] [dict get $drain_charge c[join $term ""]]
    dict set parameters qg[join $term ""] [dict get $gate_charge c[join $term ""]]
}
set columns {}
foreach terminal {gate source drain cascode} {
    set currents [table core_y_$terminal.txt]
    set column {}
    foreach other {gate source drain cascode} { lappend column $other [model_fit::first $currents i_$other] }
    lappend columns $terminal $column
}
set parameters [dict merge $parameters [model_fit::admittance_matrix $columns {gate g source s drain d cascode c} $frequency]]
set noise [table core_noise.txt]
set gamma [model_fit::gamma [model_fit::first $noise onoise_spectrum] $gm $celsius]
dict set parameters gamma $gamma

# PAD CLAMPS
write_deck clamps [template clamps.sp]
simulate clamps
set clamp_y [table clamp_y.txt]
dict set parameters c_clamp_p [model_fit::capacitance [model_fit::first $clamp_y y_p] $frequency]
dict set parameters g_clamp_p [model_fit::conductance [model_fit::first $clamp_y y_p]]
dict set parameters c_clamp_n [model_fit::capacitance [model_fit::first $clamp_y y_n] $frequency]
dict set parameters g_clamp_n [model_fit::conductance [model_fit::first $clamp_y y_n]]
dict set parameters c_gate [expr {10e-15*$wire_c_scale + $rppd_end(c_rb)}]
dict set parameters c_gate_clamp [model_fit::capacitance [model_fit::first $clamp_y y_gate_n] $frequency]
dict set parameters g_gate [model_fit::conductance [model_fit::first $clamp_y y_gate_n]]
dict set parameters c_gate_vdd [model_fit::capacitance [model_fit::first $clamp_y y_gate_p] $frequency]
lassign [model_fit::series_rc [model_fit::first $clamp_y y_rail] $frequency] r_rail c_rail
dict set parameters r_rail $r_rail
dict set parameters c_rail $c_rail

# ZAP PATHS
# Each path's resistance from its drops in the high sweep. Both sides pass the same pad wiring.
set path_parameters {p {drop_pad r_pad_p drop_drain r_contact_p drop_source r_source_p}
                     n {drop_pad r_pad_n drop_drain r_contact_n drop_source r_vss_clamp}}
foreach side {p n} {
    set iv [table clamp_${side}_high.txt]
    set currents [lmap current [rfmeas::column $iv i-sweep] {expr {abs($current)}}]
    foreach {drop name} [dict get $path_parameters $side] {
        set path($name) [model_fit::resistance $currents [rfmeas::column $iv $drop]]
    }
}
foreach name {r_contact_p r_source_p r_contact_n r_vss_clamp} { dict set parameters $name $path($name) }
dict set parameters r_pad [expr {0.5*($path(r_pad_p) + $path(r_pad_n))}]

set extracted_iv {}
foreach side {p n} {
    set currents {}
    set voltages {}
    set fit_currents {}
    set fit_voltages {}
    foreach part {low high} {
        set iv [table clamp_${side}_$part.txt]
        foreach current [rfmeas::column $iv i-sweep] pad [rfmeas::column $iv v_rfin] clamp [rfmeas::column $iv v_clamp] {
            lappend currents $current
            lappend voltages $clamp
            dict lappend extracted_iv $side [list $current $pad]
        }
    }
    # every other point keeps the fit short and still covers each decade
    set index 0
    foreach current $currents voltage $voltages {
        if {$index % 2 == 0 || $index == [llength $currents] - 1} {
            lappend fit_currents $current
            lappend fit_voltages $voltage
        }
        incr index
    }
    set fit [model_fit::clamp $fit_currents $fit_voltages $celsius]
    foreach name {is n rs beta vth} { dict set parameters ${name}_$side [dict get $fit $name] }
    report clamp_${side}_fit_rms [dict get $fit rms]
}

# MODEL CARD
# The zap decks hold the drawn rail clamp, so their card leaves out its admittance, and
# their rails start from 0 V. Their card also leaves out the core's nonlinear terms, which are
# fitted for small signals round the bias; with them a zap at slow stopped on a step too small.
proc card {name parameters} {
    set text ".model $name gimclamp_front_end_va"
    foreach parameter [lsort [dict keys $parameters]] {
        append text "\n+ $parameter=[format %.10g [model_fit::number [dict get $parameters $parameter] $parameter]]"
    }
    return "$text\n"
}
write_file [file join $run_dir model_card.inc] [card gimclamp_model $parameters]
set zap_parameters [dict replace $parameters c_rail 0.0 c_vssrf_clamp 0.0 v_drain_op 0.0 v_cascode_op 0.0 i_cascode_clamp 0.0 g_cascode_clamp 0.0]
foreach name [dict keys $zap_parameters] {
    if {[regexp {^(i|qd|qg)[0-9]{2}$} $name]} { dict set zap_parameters $name 0.0 }
}
write_file [file join $run_dir model_card_zap.inc] [card gimclamp_model $zap_parameters]

# BOARD DECKS
# The model and the transistors run in the circuit of the S-parameter bench, each with the
# same .ac run.
set sparam [read_file [file join $root benches sparam.sp]]
if {![regexp {(?s)^(.*?)\n\.control\n} $sparam -> sparam_circuit]} { error "model_bench: benches/sparam.sp has no .control block" }
set dut_line {xdut rfin rfout iref vdd vss vssrf gimclamp_front_end}
if {[string first $dut_line $sparam_circuit] < 0} { error "model_bench: benches/sparam.sp has no line '$dut_line'" }
set ac_control {
.control
set wr_singlescale
set wr_vecnames
option numdgt=10
option rshunt=1e12
shell rm -f @name@_band.txt @name@_centre.txt
op
alter ccouple 1e-21
ac lin 35 2.4e9 2.4835e9
wrdata @name@_band.txt v(rfin) v(rfout)
ac lin 1 2.44e9 2.44e9
wrdata @name@_centre.txt v(rfin) v(rfout)
.endc
.end
}
set model_line "ndut rfin rfout iref vdd vss vssrf gimclamp_model\n.include \"[file join $run_dir model_card.inc]\""
# The model deck keeps the board and drops the front end's netlists, which it does not use.
set model_circuit [string map [list $dut_line $model_line] $sparam_circuit]
regsub -all -line {^\.include\s+spice/\S+\n} $model_circuit {} model_circuit
write_deck model_ac "$model_circuit\n[string map [list @name@ model .control\n ".control\npre_osdi $osdi\n"] $ac_control]"
write_deck front_end_ac "$sparam_circuit\n[string map {@name@ front_end} $ac_control]"

proc board_figures {name} {
    set centre [table ${name}_centre.txt]
    set gain [expr {[rfmeas::db20 [rfmeas::cabs [model_fit::first $centre v(rfout)]]] - 6.0}]
    list $gain {*}[rfmeas::band_gain_s11 [table ${name}_band.txt] $::band_low $::band_high]
}

simulate model_ac
lassign [board_figures model] model_gain model_band_gain model_s11
simulate front_end_ac
lassign [board_figures front_end] transistor_gain transistor_band_gain transistor_s11

# MODEL NOISE
# The noise bench's own deck and post script, with the model in place of the front end.
set noise_deck [read_file [file join $root benches noise.sp]]
if {[string first $dut_line $noise_deck] < 0} { error "model_bench: benches/noise.sp has no line '$dut_line'" }
set noise_deck [string map [list $dut_line $model_line "\n.control\n" "\n.control\npre_osdi $osdi\n"] $noise_deck]
regsub -all -line {^\.include\s+spice/\S+\n} $noise_deck {} noise_deck
set noise_dir [file join $run_dir model_noise]
file mkdir $noise_dir
write_deck model_noise $noise_deck
simulate model_noise $noise_dir
file copy -force [file join $noise_dir model_noise.log] [file join $noise_dir run.log]
set post_output [exec env SIGNOFF_DIR=$noise_dir tclsh [file join $root tcl post_noise.tcl]]
if {![regexp -line {^nf_db = (\S+)$} $post_output -> model_nf]} { error "model_bench: the noise post script printed no nf_db" }

# TWO TONES
# The replica gate swings about 0.3 V a tone at -30 dBm, where the mixer pair already limits,
# so the tones are -50 and -40 dBm and the two results must agree as a third-order product does.
# The tones and the window are those of the transistor two-tone run (scripts/two_tone.tcl).
proc two_tone_iip3 {tone_dbm load} {
    set amplitude [expr {sqrt(8.0*50.0*1e-3*10**($tone_dbm/10.0))}]
    set name two_tone_[string map {- m} $tone_dbm]_$load
    set text [template two_tone.sp]
    if {$load eq "linear"} {
        set text [string map {"xreplica rfout vss board_replica" "rreplica rfout vss 50k"} $text]
    }
    write_deck $name $text [list @osdi@ $::osdi @card@ [file join $::run_dir model_card.inc] \
                                 @amplitude@ $amplitude @tone_dbm@ $tone_dbm @table@ $name.txt]
    simulate $name
    set tones [table $name.txt]
    lassign [model_fit::window [rfmeas::column $tones time] [rfmeas::column $tones out] 20e-9 70e-9] times outputs
    model_fit::two_tone_iip3 $tone_dbm [model_fit::two_tone $times $outputs 2.44e9 2.46e9]
}

# Where they disagree, the IIP3 figures are left out, so the IIP3 row reads as not measured
# while the bench's other figures still stand.
set iip3_low [two_tone_iip3 -50.0 replica]
set iip3 [two_tone_iip3 -40.0 replica]
set iip3_linear [two_tone_iip3 -40.0 linear]
set third_order [expr {abs($iip3 - $iip3_low) <= 0.5}]
if {!$third_order} {
    puts stderr "model_bench: IIP3 reads [format %.2f $iip3_low] dBm from -50 dBm tones and [format %.2f $iip3] dBm from -40 dBm, so the products are not third order"
}

# CLAMP I-V TABLES
write_deck clamp_iv_model [template clamp_iv_model.sp] [list @osdi@ $osdi @card@ [file join $run_dir model_card.inc]]
simulate clamp_iv_model
foreach {file rows} [list clamp_iv_extracted.txt $extracted_iv] {
    set text "# current_a voltage_v side (p: into the pad to VDD, n: out of the pad from VSS), through the pad wiring\n"
    foreach side {p n} {
        foreach row [dict get $rows $side] { append text [format "%.6g %.6g %s\n" {*}$row $side] }
    }
    write_file [file join $run_dir $file] $text
}
set text "# current_a voltage_v side (p: into the pad to VDD, n: out of the pad from VSS), through the pad wiring\n"
foreach side {p n} {
    foreach part {low high} {
        set iv [table model_${side}_$part.txt]
        foreach current [rfmeas::column $iv i-sweep] voltage [rfmeas::column $iv v_rfin] {
            append text [format "%.6g %.6g %s\n" [expr {abs($current)}] $voltage $side]
        }
    }
}
write_file [file join $run_dir clamp_iv_model.txt] $text

# ZAPS
foreach {polarity volts} {positive 2000 negative -2000} {
    write_deck esd_$polarity [template esd_model.sp] [list @osdi@ $osdi @card@ [file join $run_dir model_card_zap.inc] \
                                                           @polarity@ $polarity @hbm_volts@ $volts]
    set log [simulate esd_$polarity]
    set peak($polarity) [expr {$volts > 0 ? [model_fit::echoed $log vpad_max] : -[model_fit::echoed $log vpad_min]}]
}

# FIGURES
report core_gm_ms [expr {1e3*$gm}]
report core_g2 [dict get $core_fit c20]
report core_g3 [dict get $core_fit c30]
report core_id_ma [expr {1e3*$id_bias}]
report core_gamma $gamma
report gain_model_db $model_gain
report gain_transistor_db $transistor_gain
report gain_error_db [model_fit::gain_error_db $model_gain $transistor_gain]
report band_gain_model_db $model_band_gain
report band_gain_transistor_db $transistor_band_gain
report s11_model_db $model_s11
report s11_transistor_db $transistor_s11
report nf_model_db $model_nf
report iip3_level_difference_db [expr {abs($iip3 - $iip3_low)}]
if {$third_order} {
    report iip3_dbm $iip3
    report iip3_linear_load_dbm $iip3_linear
}
report vpad_positive_v $peak(positive)
report vpad_negative_v $peak(negative)
