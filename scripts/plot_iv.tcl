#!/usr/bin/env tclsh
# usage: tclsh scripts/plot_iv.tcl RUN_DIR DATA_DIR
# Runs the forward benches of the extracted pad clamps at tt, slow and fast
# (`signoff sim signoff/gimclamp_clamp_n.toml clamp_n_forward`, the same for clamp_p) into
# RUN_DIR, then a copy of each deck that signoff wrote with a wrdata line after its DC sweep
# of 0 to 1.33 A, and writes DATA_DIR/iv_CLAMP_CORNER.txt (current A, forward drop V).
# Outside CI.

source [file join [file dirname [info script]] plot_setup.tcl]

set env(PDK) ihp-sg13g2
foreach clamp {clamp_n clamp_p} {
    # SIGNOFF RUN
    set bench ${clamp}_forward
    set out [file join $run_dir $clamp]
    catch {exec signoff sim signoff/gimclamp_$clamp.toml $bench -j 2 --out $out 2>@1} log
    write_file [file join $run_dir $clamp.log] $log
    set env(SPICE_USERINIT_DIR) [file join $out spice]

    foreach corner {tt slow fast} {
        set folder [file join $out spec $bench $corner]
        if {![file exists [file join $folder run.sp]]} {
            puts stderr "plot_iv: $bench wrote no deck at $corner:\n$log"
            exit 1
        }
        if {![regexp "$bench $corner: \[^\n\]*vf_v=(\[-+0-9.eE\]+)" $log -> signoff_drop]} {
            puts stderr "plot_iv: signoff printed no vf_v for $bench at $corner:\n$log"
            exit 1
        }

        # SWEEP COPY
        # The pad is the only node, and its sign follows the clamp, so both are kept as magnitudes.
        set copy [file join $run_dir sweep $clamp.$corner]
        file delete -force $copy
        file mkdir $copy
        file copy [file join $folder cells.spice] $copy
        set deck [read_file [file join $folder run.sp]]
        set table "set wr_singlescale\nset wr_vecnames\noption numdgt=7\nwrdata iv.txt v(pad)\n.endc"
        if {[regsub {\n\.endc} $deck "\n$table" deck] != 1} {
            puts stderr "plot_iv: $folder/run.sp has no single .endc"
            exit 1
        }
        write_file [file join $copy run.sp] $deck
        set copy_log [ngspice_run plot_iv $copy]
        if {![regexp {vf_v\s*=\s*([-+0-9.eE]+)} $copy_log -> copy_drop]
                || abs($copy_drop - $signoff_drop) > 0.005} {
            puts stderr "plot_iv: the copy of $bench at $corner does not repeat signoff's vf_v of $signoff_drop V"
            exit 1
        }

        set lines [split [string trim [read_file [file join $copy iv.txt]]] "\n"]
        set rows [list "# current_a drop_v ($clamp, extracted, $corner)"]
        foreach line [lrange $lines 1 end] {
            lassign [regexp -all -inline {\S+} $line] current pad
            if {![string is double -strict $pad]} {
                puts stderr "plot_iv: $copy/iv.txt has a row '$line'"
                exit 1
            }
            lappend rows [format "%.4f %.5f" [expr {abs($current)}] [expr {abs($pad)}]]
        }
        if {[llength $rows] < 100} {
            puts stderr "plot_iv: $copy/iv.txt holds [llength $rows] rows"
            exit 1
        }
        write_file [file join $data_dir iv_${clamp}_$corner.txt] "[join $rows \n]\n"
        puts "plot_iv: $clamp at $corner, extracted: $signoff_drop V at 1.33 A"
    }
}
