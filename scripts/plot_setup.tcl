# Shared start of the plot scripts: the project root, the ngspice runner and text file procs,
# and RUN_DIR and DATA_DIR from the command line. It leaves the script in the project root.
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts ngspice_run.tcl]
source [file join $root tcl textfile.tcl]
lassign $argv run_dir data_dir
if {$run_dir eq "" || $data_dir eq ""} {
    puts stderr "usage: tclsh [file tail $argv0] RUN_DIR DATA_DIR"
    exit 2
}
set run_dir [file normalize $run_dir]
set data_dir [file normalize $data_dir]
file mkdir $data_dir
cd $root
