package require Tcl 8.6
package provide rfmeas 0.1

namespace eval rfmeas {
    variable boltzmann 1.380649e-23
    variable t0 290.0
    variable pi 3.14159265358979323846
}

# COMPLEX ARITHMETIC
# A complex number is a list {re im}.

proc rfmeas::cx {re {im 0.0}} { list [expr {double($re)}] [expr {double($im)}] }

proc rfmeas::cadd {a b} {
    lassign $a ar ai; lassign $b br bi
    list [expr {$ar + $br}] [expr {$ai + $bi}]
}

proc rfmeas::csub {a b} {
    lassign $a ar ai; lassign $b br bi
    list [expr {$ar - $br}] [expr {$ai - $bi}]
}

proc rfmeas::cmul {a b} {
    lassign $a ar ai; lassign $b br bi
    list [expr {$ar*$br - $ai*$bi}] [expr {$ar*$bi + $ai*$br}]
}

proc rfmeas::cdiv {a b} {
    lassign $a ar ai; lassign $b br bi
    set den [expr {$br*$br + $bi*$bi}]
    if {$den == 0.0} { error "rfmeas: division by a complex zero" }
    list [expr {($ar*$br + $ai*$bi)/$den}] [expr {($ai*$br - $ar*$bi)/$den}]
}

proc rfmeas::conj {a} { lassign $a ar ai; list $ar [expr {-$ai}] }
proc rfmeas::cabs {a} { lassign $a ar ai; expr {hypot($ar, $ai)} }

proc rfmeas::db20 {magnitude} {
    if {!($magnitude > 0.0)} { error "rfmeas: no decibels for magnitude $magnitude" }
    expr {20.0*log10($magnitude)}
}

proc rfmeas::db10 {ratio} {
    if {!($ratio > 0.0)} { error "rfmeas: no decibels for power ratio $ratio" }
    expr {10.0*log10($ratio)}
}

# READING NGSPICE OUTPUT
# wrdata with wr_singlescale and wr_vecnames: one header line of names, then rows of numbers.
# A complex vector takes two neighbouring columns of the same name (real, imaginary).
# Returns a dict from vector name to a list of values, each a number or a {re im} pair.

proc rfmeas::read_table {path} {
    if {![file readable $path]} { error "rfmeas: no table at $path" }
    set handle [open $path r]
    set lines [split [string trim [read $handle]] "\n"]
    close $handle
    if {[llength $lines] < 2} { error "rfmeas: $path holds no data rows" }

    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[llength $names] == 0} { error "rfmeas: $path has no header" }
    foreach name $names {
        if {[string is double -strict $name]} { error "rfmeas: $path has no header of vector names" }
    }

    # group columns into vectors
    set groups {}
    for {set column 0} {$column < [llength $names]} {incr column} {
        set name [lindex $names $column]
        if {$column + 1 < [llength $names] && [lindex $names $column+1] eq $name} {
            lappend groups $name [list $column [expr {$column + 1}]]
            incr column
        } else {
            lappend groups $name [list $column]
        }
    }

    set table [dict create]
    foreach {name columns} $groups { dict set table $name {} }
    set row 0
    foreach line [lrange $lines 1 end] {
        incr row
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != [llength $names]} {
            error "rfmeas: $path row $row has [llength $words] fields, not [llength $names]"
        }
        foreach word $words {
            if {![string is double -strict $word] || [string match -nocase *nan* $word] || [string match -nocase *inf* $word]} {
                error "rfmeas: $path row $row holds '$word', which is not a finite number"
            }
        }
        foreach {name columns} $groups {
            if {[llength $columns] == 2} {
                dict lappend table $name [list [expr {double([lindex $words [lindex $columns 0]])}] \
                                              [expr {double([lindex $words [lindex $columns 1]])}]]
            } else {
                dict lappend table $name [expr {double([lindex $words [lindex $columns 0]])}]
            }
        }
    }
    return $table
}

proc rfmeas::column {table name} {
    if {![dict exists $table $name]} { error "rfmeas: the table has no vector $name" }
    dict get $table $name
}

# Indices of the rows whose frequency lies in [low, high].
proc rfmeas::band {frequencies low high} {
    set rows {}
    set index 0
    foreach frequency $frequencies {
        if {$frequency >= $low && $frequency <= $high} { lappend rows $index }
        incr index
    }
    if {[llength $rows] == 0} { error "rfmeas: no frequency point between $low and $high Hz" }
    return $rows
}

# FIGURES

# Capacitance from the input admittance, Im(Y11) / (2 pi f).
proc rfmeas::cap_from_y11 {frequency y11} {
    variable pi
    if {!($frequency > 0.0)} { error "rfmeas: capacitance needs a frequency above zero, not $frequency" }
    expr {[lindex $y11 1] / (2.0*$pi*$frequency)}
}

# Input reflection of an impedance in a real reference, as a complex number.
proc rfmeas::gamma {impedance {reference 50.0}} {
    cdiv [csub $impedance [cx $reference]] [cadd $impedance [cx $reference]]
}

# Impedance at a port driven by a 1 V EMF behind a real source resistance, from the port voltage.
proc rfmeas::port_impedance {port_voltage {source 50.0}} {
    cdiv [cmul [cx $source] $port_voltage] [csub [cx 1.0] $port_voltage]
}

# Noise figure from the output noise density (V/rtHz) and the gain from source EMF to output.
# The source is referred to 290 K whatever the circuit's temperature, so the deck must run
# its source resistor at 290 K.
proc rfmeas::noise_figure_db {output_density gain source_resistance} {
    variable boltzmann
    variable t0
    if {!($output_density > 0.0)} { error "rfmeas: output noise density must be above zero, not $output_density" }
    if {!($gain > 0.0)} { error "rfmeas: gain must be above zero, not $gain" }
    if {!($source_resistance > 0.0)} { error "rfmeas: source resistance must be above zero, not $source_resistance" }
    set source_part [expr {4.0*$boltzmann*$t0*$source_resistance*$gain*$gain}]
    db10 [expr {$output_density*$output_density/$source_part}]
}

# Edwards-Sinsky stability factor of a two-port from its S-parameters.
proc rfmeas::mu {s11 s12 s21 s22} {
    set delta [csub [cmul $s11 $s22] [cmul $s12 $s21]]
    set numerator [expr {1.0 - pow([cabs $s11], 2)}]
    set denominator [expr {[cabs [csub $s22 [cmul $delta [conj $s11]]]] + [cabs [cmul $s12 $s21]]}]
    if {$denominator == 0.0} { error "rfmeas: mu is undefined for this two-port" }
    expr {$numerator / $denominator}
}

# S-parameters of a two-port from its Y-parameters, both ports in one real reference.
# Returns {s11 s12 s21 s22}.
proc rfmeas::s_from_y {y11 y12 y21 y22 {reference 50.0}} {
    set g [cx [expr {1.0/$reference}]]
    set one [cx 1.0]
    set a [cadd $g $y11]
    set d [cadd $g $y22]
    set den [csub [cmul $a $d] [cmul $y12 $y21]]
    set s11 [cdiv [cadd [cmul [csub $g $y11] $d] [cmul $y12 $y21]] $den]
    set s22 [cdiv [cadd [cmul $a [csub $g $y22]] [cmul $y12 $y21]] $den]
    set s12 [cdiv [cmul [cx [expr {-2.0/$reference}]] $y12] $den]
    set s21 [cdiv [cmul [cx [expr {-2.0/$reference}]] $y21] $den]
    list $s11 $s12 $s21 $s22
}

# The worst of a set of figures: the least for a lower limit, the greatest for an upper one.
proc rfmeas::worst {values sense} {
    if {[llength $values] == 0} { error "rfmeas: no values to pick the worst of" }
    foreach value $values {
        if {![string is double -strict $value] || $value != $value} { error "rfmeas: '$value' is not a number" }
    }
    switch -- $sense {
        min { return [tcl::mathfunc::min {*}$values] }
        max { return [tcl::mathfunc::max {*}$values] }
        default { error "rfmeas: sense is min or max, not '$sense'" }
    }
}

# Worst gain and S11 over a band, from an .ac table of v(rfin) and v(rfout) with port 1 a
# 1 V EMF behind 50 ohm, so v(rfout) is the gain from the EMF. The gain is less 6 dB.
proc rfmeas::band_gain_s11 {table low high} {
    set frequencies [column $table frequency]
    set pad [column $table v(rfin)]
    set replica [column $table v(rfout)]
    set gains {}
    set reflections {}
    foreach row [band $frequencies $low $high] {
        set impedance [port_impedance [lindex $pad $row]]
        lappend reflections [db20 [cabs [gamma $impedance]]]
        lappend gains [expr {[db20 [cabs [lindex $replica $row]]] - 6.0}]
    }
    list [worst $gains min] [worst $reflections max]
}

# One figure in the form that signoff reads.
proc rfmeas::report {name value} {
    if {![string is double -strict $value] || $value != $value || abs($value) == Inf} {
        error "rfmeas: figure $name has no finite value ($value)"
    }
    puts [format "%s = %.6g" $name $value]
}

# Least mu over [low, high] from an .sp table of s_1_1, s_1_2, s_2_1 and s_2_2. The sweep must
# reach both ends of the band, so a run cut short can't pass.
proc rfmeas::least_mu {table low high} {
    set frequencies [column $table frequency]
    if {[lindex $frequencies 0] > $low*1.001 || [lindex $frequencies end] < $high} {
        error "rfmeas: the sweep covers [lindex $frequencies 0] to [lindex $frequencies end] Hz, not $low to $high Hz"
    }
    set s11 [column $table s_1_1]
    set s12 [column $table s_1_2]
    set s21 [column $table s_2_1]
    set s22 [column $table s_2_2]
    set mus {}
    foreach row [band $frequencies $low $high] {
        lappend mus [mu [lindex $s11 $row] [lindex $s12 $row] [lindex $s21 $row] [lindex $s22 $row]]
    }
    worst $mus min
}
