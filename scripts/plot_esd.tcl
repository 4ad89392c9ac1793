#!/usr/bin/env tclsh
# usage: tclsh scripts/plot_esd.tcl RUN_DIR DATA_DIR
# Runs `signoff sim signoff/gimclamp.toml esd_pos esd_neg --corner tt --at temp=85` on the
# extracted core into RUN_DIR, then a copy of each deck that signoff wrote with a wrdata line
# added, and writes the pad and VDD waveforms to DATA_DIR/esd_pos.txt and esd_neg.txt.
# Outside CI.

source [file join [file dirname [info script]] plot_setup.tcl]

# SIGNOFF RUN
# signoff sim exits non-zero when a row is missed. The decks and figures still stand, so a
# missing figure is what stops the script.
catch {exec signoff sim signoff/gimclamp.toml esd_pos esd_neg --corner tt --at temp=85 \
           --samples 0 -j 2 --out $run_dir 2>@1} log
write_file [file join $run_dir signoff.log] $log

# WAVEFORM COPIES
# The zap decks save four nodes and write no table, so each copy gets a .control block that
# runs the deck's own .tran and writes the saved pad and VDD voltages. In batch mode a
# .control block runs before the analyses, and the quit keeps them from running twice.
# Measures on par() expressions are dropped from the copy, because their nodes are not found
# when the .tran runs from .control. The pad peak is taken from the waveform instead.
set env(SPICE_USERINIT_DIR) [file join $run_dir spice]
set env(PDK) ihp-sg13g2
foreach bench {esd_pos esd_neg} {
    set folder [file join $run_dir spec $bench tt_temp_85.0]
    if {![file exists [file join $folder run.sp]]} {
        puts stderr "plot_esd: $bench wrote no deck in $folder:\n$log"
        exit 1
    }
    if {![regexp "$bench tt\[^:\]*: \[^\n\]*vpad_peak_v=(\[-+0-9.eE\]+)" $log -> signoff_peak]} {
        puts stderr "plot_esd: signoff printed no vpad_peak_v for $bench:\n$log"
        exit 1
    }

    set copy [file join $run_dir wave $bench]
    file delete -force $copy
    file mkdir $copy
    file copy [file join $folder cells.spice] $copy
    set deck [read_file [file join $folder run.sp]]
    set control ".control\nrun\nset wr_singlescale\nset wr_vecnames\noption numdgt=7\nwrdata zap.txt v(rfin) v(vdd)\nquit\n.endc\n.end"
    regsub -all {\n\.meas [^\n]*par\([^\n]*} $deck "" deck
    if {[regsub {\n\.end\s*$} $deck "\n$control\n" deck] != 1} {
        puts stderr "plot_esd: $folder/run.sp does not end in .end"
        exit 1
    }
    write_file [file join $copy run.sp] $deck
    ngspice_run plot_esd $copy

    set lines [split [string trim [read_file [file join $copy zap.txt]]] "\n"]
    set rows [list "# time_ns pad_v vdd_v (extracted, tt, 85 C)"]
    set sign [expr {$bench eq "esd_pos" ? 1.0 : -1.0}]
    set copy_peak 0.0
    foreach line [lrange $lines 1 end] {
        lassign [regexp -all -inline {\S+} $line] time pad vdd
        if {![string is double -strict $vdd]} {
            puts stderr "plot_esd: $copy/zap.txt has a row '$line'"
            exit 1
        }
        lappend rows [format "%.4f %.5f %.5f" [expr {$time*1e9}] $pad $vdd]
        set copy_peak [expr {max($copy_peak, $sign*$pad)}]
    }

    # The copy must repeat the signoff run, or the plot would show another circuit.
    if {abs($copy_peak - $signoff_peak) > 0.01} {
        puts stderr "plot_esd: the copy of $bench peaks at $copy_peak V, signoff at $signoff_peak V"
        exit 1
    }
    if {[llength $rows] < 100} {
        puts stderr "plot_esd: $copy/zap.txt holds [llength $rows] rows"
        exit 1
    }
    write_file [file join $data_dir $bench.txt] "[join $rows \n]\n"
    puts "plot_esd: $bench at tt, 85 C, extracted: pad peak $signoff_peak V, [llength $rows] points"
}
