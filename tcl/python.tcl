# KLayout's Python module reads the built GDS. PYTHON_EXE names an interpreter that has it, and
# the chip machine's own one is taken when it is not set.
proc python_exe {} {
    if {[info exists ::env(PYTHON_EXE)] && $::env(PYTHON_EXE) ne ""} { return $::env(PYTHON_EXE) }
    if {[file executable /opt/eda/bin/python3]} { return /opt/eda/bin/python3 }
    error "PYTHON_EXE is not set and /opt/eda/bin/python3 is missing"
}
