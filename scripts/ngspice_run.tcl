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

# Moves the kit's resistor and capacitor sections of a deck from one extreme to the other and
# returns the deck. A deck without both sections at the from extreme is an error.
proc swap_passives {deck from to} {
    set count 0
    foreach section {res cap} {
        incr count [regsub -all "(cornerRES|cornerCAP)\\.lib ${section}_$from" $deck "\\1.lib ${section}_$to" deck]
    }
    if {$count != 2} {
        error "no res_$from and cap_$from sections to swap"
    }
    return $deck
}
