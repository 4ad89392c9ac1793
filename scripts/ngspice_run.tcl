# Runs run.sp in a folder with ngspice and returns its log. An ngspice failure, an error,
# a failed measure or a step too small stops the calling script with exit 1.
proc ngspice_run {who folder} {
    if {[catch {exec sh -c "cd '$folder' && ngspice -b run.sp > run.log 2>&1"} message]} {
        puts stderr "$who: ngspice failed in $folder: $message"
        exit 1
    }
    set handle [open [file join $folder run.log] r]
    set log [read $handle]
    close $handle
    if {[regexp -nocase {error|failed|timestep too small} $log line]} {
        puts stderr "$who: $folder/run.log reports '$line'"
        exit 1
    }
    return $log
}
