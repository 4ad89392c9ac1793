package require Tcl 8.6
package provide model_fit 0.1

namespace eval model_fit {
    variable boltzmann 1.380649e-23
    variable charge 1.602176634e-19
    variable pi 3.14159265358979323846
}

proc model_fit::number {value what} {
    if {![string is double -strict $value] || $value != $value || abs($value) == Inf} {
        error "model_fit: $what is '$value', not a finite number"
    }
    expr {double($value)}
}

# READING RUNS

# The first row of a vector in an rfmeas table, as a number or a {re im} pair.
proc model_fit::first {table name} {
    set values [rfmeas::column $table $name]
    if {[llength $values] == 0} { error "model_fit: vector $name is empty" }
    lindex $values 0
}

# An ngspice log fails on any line that makes its results worthless.
proc model_fit::check_log {path} {
    if {![file readable $path]} { error "model_fit: no ngspice log at $path" }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set pattern {(?i)^\s*(error|fatal)\b|error:|simulation\(s\) aborted|timestep too small|no such vector|is not a valid|undefined parameter|unable to open|too (few|many) parameters|cannot open|failed!}
    foreach line [split $text "\n"] {
        if {[regexp $pattern $line]} {
            error "model_fit: [file tail $path]: [string trim $line]"
        }
    }
    if {![regexp {No\. of Data Rows} $text]} { error "model_fit: [file tail $path] shows no analysis" }
    return $text
}

# A figure that a deck echoed as "name = number".
proc model_fit::echoed {text name} {
    if {![regexp -line "^\\s*$name\\s*=\\s*(\\S+)" $text -> value]} {
        error "model_fit: the log has no line $name = number"
    }
    number $value $name
}

# LEAST SQUARES

# Solves A x = b by Gaussian elimination with partial pivoting. A is a list of rows.
proc model_fit::solve {matrix vector} {
    set size [llength $vector]
    for {set row 0} {$row < $size} {incr row} {
        lset matrix $row [concat [lindex $matrix $row] [lindex $vector $row]]
    }
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $column]) > abs([lindex $matrix $pivot $column])} { set pivot $row }
        }
        if {abs([lindex $matrix $pivot $column]) < 1e-300} { error "model_fit: singular system" }
        set swap [lindex $matrix $column]
        lset matrix $column [lindex $matrix $pivot]
        lset matrix $pivot $swap
        for {set row 0} {$row < $size} {incr row} {
            if {$row == $column} continue
            set factor [expr {[lindex $matrix $row $column] / [lindex $matrix $column $column]}]
            if {$factor == 0.0} continue
            set updated {}
            foreach a [lindex $matrix $row] b [lindex $matrix $column] { lappend updated [expr {$a - $factor*$b}] }
            lset matrix $row $updated
        }
    }
    set solution {}
    for {set row 0} {$row < $size} {incr row} {
        lappend solution [expr {[lindex $matrix $row $size] / [lindex $matrix $row $row]}]
    }
    return $solution
}

# NONLINEAR CORE
# The core's currents and charges past their linear terms are polynomials in the gate-source
# voltage v and the drain-source voltage u from the bias, sum c(a,b) v^a u^b over these terms.
# The charges are read on a grid of three points a side, which fixes them to third order.
namespace eval model_fit {
    variable core_terms {{2 0} {3 0} {4 0} {1 1} {2 1} {1 2} {3 1} {2 2} {1 3} {0 2} {0 3} {0 4}}
    variable charge_terms {{2 0} {3 0} {1 1} {2 1} {1 2} {0 2} {0 3}}
}

# Least squares of rows against values. The columns are scaled to unit size before the
# normal equations are solved, since the powers of v and u span many decades.
proc model_fit::least_squares {rows values} {
    if {[llength $rows] != [llength $values]} { error "model_fit: [llength $rows] rows for [llength $values] values" }
    set size [llength [lindex $rows 0]]
    if {[llength $rows] < $size} { error "model_fit: [llength $rows] rows can't fit $size unknowns" }
    set scales [lrepeat $size 0.0]
    foreach row $rows {
        if {[llength $row] != $size} { error "model_fit: a row has [llength $row] entries, not $size" }
        set scales [lmap scale $scales entry $row {expr {max($scale, abs($entry))}}]
    }
    foreach scale $scales {
        if {$scale == 0.0} { error "model_fit: an unknown appears in no row" }
    }
    set normal [lrepeat $size [lrepeat $size 0.0]]
    set right [lrepeat $size 0.0]
    foreach row $rows value $values {
        set value [number $value value]
        set row [lmap entry $row scale $scales {expr {double($entry)/$scale}}]
        for {set i 0} {$i < $size} {incr i} {
            lset right $i [expr {[lindex $right $i] + [lindex $row $i]*$value}]
            for {set j 0} {$j < $size} {incr j} {
                lset normal $i $j [expr {[lindex $normal $i $j] + [lindex $row $i]*[lindex $row $j]}]
            }
        }
    }
    lmap value [solve $normal $right] scale $scales {expr {$value/$scale}}
}

# Transfer of the core: drain current against gate-source and drain-source voltage, fitted
# around the bias by a constant, gm v, gds u and the core terms. Returns a dict of gm, gds and
# c{a}{b} for each term, so c20 is g2 and c30 is g3.
proc model_fit::transfer {vgs vds id vgs_bias vds_bias} {
    variable core_terms
    if {[llength $vgs] != [llength $id] || [llength $vds] != [llength $id]} {
        error "model_fit: the transfer has [llength $vgs] gate, [llength $vds] drain and [llength $id] current values"
    }
    set terms [concat {{0 0} {1 0} {0 1}} $core_terms]
    set rows {}
    foreach gate $vgs drain $vds {
        set v [expr {[number $gate "gate-source voltage"] - $vgs_bias}]
        set u [expr {[number $drain "drain-source voltage"] - $vds_bias}]
        lappend rows [lmap term $terms {expr {$v**[lindex $term 0] * $u**[lindex $term 1]}}]
    }
    set coefficients [least_squares $rows $id]
    set gm [lindex $coefficients 1]
    if {!($gm > 0.0)} { error "model_fit: the transconductance at $vgs_bias V is $gm, not above zero" }
    set result [dict create gm $gm gds [lindex $coefficients 2]]
    foreach term $core_terms coefficient [lrange $coefficients 3 end] {
        dict set result c[join $term ""] $coefficient
    }
    return $result
}

# Terminal charge of the core from its slopes, the capacitances against v and u at points
# around the bias. points is a list of {v u slope_v slope_u}, and the slopes at the bias are
# taken off, so the result holds the charge terms alone, as a dict of c{a}{b}.
proc model_fit::charge {points} {
    variable charge_terms
    set centre {}
    foreach point $points {
        if {[llength $point] != 4} { error "model_fit: a charge point is '$point', not v, u and two slopes" }
        lassign $point v u
        if {[number $v v] == 0.0 && [number $u u] == 0.0} { set centre $point }
    }
    if {$centre eq ""} { error "model_fit: the charge points hold no point at the bias" }
    lassign $centre unused unused centre_v centre_u
    set rows {}
    set values {}
    foreach point $points {
        lassign $point v u slope_v slope_u
        lappend rows [lmap term $charge_terms {
            lassign $term a b
            expr {$a == 0 ? 0.0 : $a * $v**($a - 1) * $u**$b}
        }]
        lappend values [expr {[number $slope_v "charge slope"] - $centre_v}]
        lappend rows [lmap term $charge_terms {
            lassign $term a b
            expr {$b == 0 ? 0.0 : $b * $v**$a * $u**($b - 1)}
        }]
        lappend values [expr {[number $slope_u "charge slope"] - $centre_u}]
    }
    set result [dict create]
    foreach term $charge_terms coefficient [least_squares $rows $values] {
        dict set result c[join $term ""] $coefficient
    }
    return $result
}

# ADMITTANCES AND PARTS

# Conductance and capacitance of an admittance at one frequency.
proc model_fit::conductance {admittance} { lindex $admittance 0 }

proc model_fit::capacitance {admittance frequency} {
    rfmeas::cap_from_y11 $frequency $admittance
}

# Series R and C with the same admittance at one frequency, which passes no DC.
# Returns {r c}.
proc model_fit::series_rc {admittance frequency} {
    variable pi
    lassign [rfmeas::cdiv {1.0 0.0} $admittance] resistance reactance
    if {!($reactance < 0.0)} { error "model_fit: the admittance is not capacitive at $frequency Hz" }
    if {!($resistance > 0.0)} { error "model_fit: the admittance has no loss at $frequency Hz" }
    list $resistance [expr {-1.0/(2.0*$pi*$frequency*$reactance)}]
}

# Series L and R of a coil from its admittance, once its shunt capacitance is taken off.
# Returns {l r}.
proc model_fit::coil {admittance frequency shunt} {
    variable pi
    set omega [expr {2.0*$pi*$frequency}]
    set series [rfmeas::csub $admittance [rfmeas::cx 0.0 [expr {$omega*$shunt}]]]
    lassign [rfmeas::cdiv {1.0 0.0} $series] resistance reactance
    if {!($reactance > 0.0)} { error "model_fit: the coil is not inductive at $frequency Hz" }
    if {!($resistance > 0.0)} { error "model_fit: the coil has no loss at $frequency Hz" }
    list [expr {$reactance/$omega}] $resistance
}

# Admittance matrix of a multiport from the terminal currents of one run per driven terminal,
# each at 1 V. columns is a dict from the driven terminal to a dict of terminal currents.
# Returns a dict of y{row}{column}_g and _c for model parameters, from the terminals' letters.
proc model_fit::admittance_matrix {columns letters frequency} {
    set parameters [dict create]
    foreach {driven currents} $columns {
        foreach {terminal current} $currents {
            set name "y[dict get $letters $terminal][dict get $letters $driven]"
            dict set parameters ${name}_g [conductance $current]
            dict set parameters ${name}_c [capacitance $current $frequency]
        }
    }
    return $parameters
}

# Resistance of a linear path from its drops at several currents, by least squares through the
# origin. A path whose drops stray by more than 1% from the line is not a resistor and fails.
proc model_fit::resistance {currents drops} {
    if {[llength $currents] != [llength $drops] || [llength $currents] < 2} {
        error "model_fit: a resistance needs at least two currents, each with its drop"
    }
    set products 0.0
    set squares 0.0
    foreach current $currents drop $drops {
        set current [number $current current]
        set drop [number $drop drop]
        set products [expr {$products + $current*$drop}]
        set squares [expr {$squares + $current*$current}]
    }
    if {$squares == 0.0} { error "model_fit: every current is zero" }
    set resistance [expr {$products/$squares}]
    if {!($resistance > 0.0)} { error "model_fit: the path reads $resistance ohm, not above zero" }
    foreach current $currents drop $drops {
        if {abs($drop - $resistance*$current) > 0.01*abs($resistance*$current)} {
            error "model_fit: the drop of $drop V at $current A is off the line of $resistance ohm"
        }
    }
    return $resistance
}

# Excess noise factor of a drain noise current density against 4kT gm.
proc model_fit::gamma {density gm celsius} {
    variable boltzmann
    set density [number $density "noise density"]
    if {!($density > 0.0)} { error "model_fit: drain noise density must be above zero, not $density" }
    if {!($gm > 0.0)} { error "model_fit: gm must be above zero, not $gm" }
    expr {$density*$density / (4.0*$boltzmann*($celsius + 273.15)*$gm)}
}

# CLAMP I-V
# A forward junction behind its series resistance, beside a channel that turns on past vth:
#   i = is (exp(vj / (n vt)) - 1) with v = vj + rs ij, plus beta softplus(v - vth)^2.

proc model_fit::thermal_voltage {celsius} {
    variable boltzmann
    variable charge
    expr {$boltzmann*($celsius + 273.15)/$charge}
}

proc model_fit::softplus {x width} {
    if {$x > 0.0} { return [expr {$x + $width*log(1.0 + exp(-$x/$width))}] }
    expr {$width*log(1.0 + exp($x/$width))}
}

# w with w exp(w) = exp(x), for any real x.
proc model_fit::lambert_exp {x} {
    if {$x > 1.0} { set w [expr {$x - log($x)}] } else { set w [expr {exp($x)}] }
    for {set step 0} {$step < 60} {incr step} {
        set change [expr {($w + log($w) - $x) / (1.0 + 1.0/$w)}]
        set w [expr {max($w - $change, 0.1*$w)}]
        if {abs($change) <= 1e-13*max(1.0, $w)} break
    }
    return $w
}

proc model_fit::clamp_current {parameters voltage vt {width 0.05}} {
    dict with parameters {}
    set a [expr {$n*$vt}]
    set x [expr {log($is*$rs/$a) + ($voltage + $is*$rs)/$a}]
    set junction [expr {$a/$rs*[lambert_exp $x] - $is}]
    set channel [expr {$beta*[softplus [expr {$voltage - $vth}] $width]**2}]
    expr {$junction + $channel}
}

# Voltage across the clamp at a current, by bisection on the monotonic I-V.
proc model_fit::clamp_voltage {parameters current vt {width 0.05}} {
    set low -1.0
    set high 20.0
    for {set step 0} {$step < 80} {incr step} {
        set middle [expr {0.5*($low + $high)}]
        if {[clamp_current $parameters $middle $vt $width] > $current} { set high $middle } else { set low $middle }
    }
    expr {0.5*($low + $high)}
}

proc model_fit::clamp_error {point currents voltages vt} {
    lassign $point log_is n log_rs log_beta vth
    # rs stays above 1 mohm, so the model's junction branch keeps a sane conductance
    if {$n < 0.7 || $n > 4.0 || $vth < -0.2 || $vth > 1.5 || $log_is > 0.0 || $log_rs < log(1e-3)} { return 1e30 }
    set parameters [dict create is [expr {exp($log_is)}] n $n rs [expr {exp($log_rs)}] beta [expr {exp($log_beta)}] vth $vth]
    set sum 0.0
    foreach current $currents voltage $voltages {
        set model [clamp_current $parameters $voltage $vt]
        if {!($model > 0.0)} { return 1e30 }
        set sum [expr {$sum + log($model/$current)**2}]
    }
    return $sum
}

# Nelder-Mead simplex on a function of a point, for a fixed count of steps.
proc model_fit::simplex {function start steps iterations} {
    set size [llength $start]
    set points [list $start]
    for {set k 0} {$k < $size} {incr k} {
        set point $start
        lset point $k [expr {[lindex $start $k] + [lindex $steps $k]}]
        lappend points $point
    }
    set values {}
    foreach point $points { lappend values [{*}$function $point] }
    for {set iteration 0} {$iteration < $iterations} {incr iteration} {
        set order [lsort -real -indices $values]
        set points [lmap k $order {lindex $points $k}]
        set values [lmap k $order {lindex $values $k}]
        set centroid [lrepeat $size 0.0]
        foreach point [lrange $points 0 end-1] {
            set centroid [lmap c $centroid p $point {expr {$c + $p/$size}}]
        }
        set worst [lindex $points end]
        set reflected [lmap c $centroid w $worst {expr {2.0*$c - $w}}]
        set reflected_value [{*}$function $reflected]
        if {$reflected_value < [lindex $values 0]} {
            set expanded [lmap c $centroid w $worst {expr {3.0*$c - 2.0*$w}}]
            set expanded_value [{*}$function $expanded]
            if {$expanded_value < $reflected_value} {
                lset points end $expanded; lset values end $expanded_value
            } else {
                lset points end $reflected; lset values end $reflected_value
            }
        } elseif {$reflected_value < [lindex $values end-1]} {
            lset points end $reflected; lset values end $reflected_value
        } else {
            set contracted [lmap c $centroid w $worst {expr {0.5*($c + $w)}}]
            set contracted_value [{*}$function $contracted]
            if {$contracted_value < [lindex $values end]} {
                lset points end $contracted; lset values end $contracted_value
            } else {
                set best [lindex $points 0]
                for {set k 1} {$k <= $size} {incr k} {
                    lset points $k [lmap b $best p [lindex $points $k] {expr {0.5*($b + $p)}}]
                    lset values $k [{*}$function [lindex $points $k]]
                }
            }
        }
    }
    set best [lindex [lsort -real -indices $values] 0]
    list [lindex $points $best] [lindex $values $best]
}

# Fits the clamp model to a forward I-V. Returns a dict of is, n, rs, beta, vth and the rms
# error of the current in natural log units.
proc model_fit::clamp {currents voltages celsius} {
    if {[llength $currents] != [llength $voltages] || [llength $currents] < 8} {
        error "model_fit: a clamp fit needs at least 8 pairs of current and voltage"
    }
    foreach current $currents voltage $voltages {
        if {!([number $current current] > 0.0)} { error "model_fit: clamp current $current is not above zero" }
        number $voltage voltage
    }
    set vt [thermal_voltage $celsius]
    set best {}
    set best_value Inf
    # Two starts, one led by the junction and one by the channel, and a restart from the best.
    foreach start [list [list [expr {log(1e-9)}] 1.3 [expr {log(0.5)}] [expr {log(0.2)}] 0.5] \
                        [list [expr {log(1e-14)}] 1.0 [expr {log(0.2)}] [expr {log(1.0)}] 0.3]] {
        lassign [simplex [list model_fit::clamp_error_of $currents $voltages $vt] $start {2.0 0.2 0.5 0.5 0.1} 900] point value
        lassign [simplex [list model_fit::clamp_error_of $currents $voltages $vt] $point {0.5 0.05 0.1 0.1 0.03} 600] point value
        if {$value < $best_value} { set best $point; set best_value $value }
    }
    lassign $best log_is n log_rs log_beta vth
    dict create is [expr {exp($log_is)}] n $n rs [expr {exp($log_rs)}] beta [expr {exp($log_beta)}] vth $vth \
        rms [expr {sqrt($best_value/[llength $currents])}]
}

proc model_fit::clamp_error_of {currents voltages vt point} {
    clamp_error $point $currents $voltages $vt
}

# FIGURES

# Magnitude of the model's gain error against the transistors.
proc model_fit::gain_error_db {model transistor} {
    expr {abs([number $model "model gain"] - [number $transistor "transistor gain"])}
}

# Complex amplitude of one tone in uniformly sampled values, over a whole number of its periods.
proc model_fit::tone {times values frequency} {
    variable pi
    set count [llength $values]
    if {$count < 16 || [llength $times] != $count} { error "model_fit: a tone needs at least 16 uniform samples" }
    set start [lindex $times 0]
    set step [expr {([lindex $times end] - $start)/($count - 1)}]
    if {!($step > 0.0)} { error "model_fit: the samples do not advance in time" }
    set index 0
    foreach time $times {
        if {abs($time - ($start + $index*$step)) > 1e-3*$step} { error "model_fit: the samples are not uniform at row $index" }
        incr index
    }
    # the last sample closes the window, so it is left out
    set length [expr {($count - 1)*$step}]
    set cycles [expr {$frequency*$length}]
    if {abs($cycles - round($cycles)) > 1e-6*max(1.0, $cycles)} {
        error "model_fit: the window of $length s holds $cycles periods of $frequency Hz, not a whole number"
    }
    set re 0.0
    set im 0.0
    foreach time [lrange $times 0 end-1] value [lrange $values 0 end-1] {
        set phase [expr {2.0*$pi*$frequency*($time - $start)}]
        set re [expr {$re + [number $value sample]*cos($phase)}]
        set im [expr {$im - $value*sin($phase)}]
    }
    list [expr {2.0*$re/($count - 1)}] [expr {2.0*$im/($count - 1)}]
}

# Samples of a table column from start to stop, ends included.
proc model_fit::window {times values start stop} {
    set kept_times {}
    set kept_values {}
    foreach time $times value $values {
        if {$time >= $start - 1e-15 && $time <= $stop + 1e-15} {
            lappend kept_times $time
            lappend kept_values $value
        }
    }
    list $kept_times $kept_values
}

# Values at uniform times from start, step apart, count of them, from samples at the
# simulator's own time points. Each value is the cubic through the four samples round it, so
# an uneven time step does not leave the error of linear interpolation, which spreads a skirt
# round a tone as large as its third-order products.
proc model_fit::resample {times values start step count} {
    set size [llength $times]
    if {$size < 4 || [llength $values] != $size} { error "model_fit: resampling needs at least four samples, each with its time" }
    set previous -Inf
    foreach time $times value $values {
        set time [number $time time]
        number $value sample
        if {!($time > $previous)} { error "model_fit: the sample times do not rise at $time s" }
        set previous $time
    }
    if {!($step > 0.0) || $count < 2} { error "model_fit: resampling needs a step above zero and two points" }
    if {$start < [lindex $times 0] || $start + ($count - 1)*$step > [lindex $times end] + 1e-15} {
        error "model_fit: the samples do not cover $start s to [expr {$start + ($count - 1)*$step}] s"
    }
    set index 1
    set resampled_times {}
    set resampled {}
    for {set point 0} {$point < $count} {incr point} {
        set time [expr {$start + $point*$step}]
        while {$index < $size - 2 && [lindex $times $index] < $time} { incr index }
        set first [expr {max(0, min($index - 2, $size - 4))}]
        set sum 0.0
        for {set k $first} {$k < $first + 4} {incr k} {
            set weight 1.0
            for {set j $first} {$j < $first + 4} {incr j} {
                if {$j != $k} {
                    set weight [expr {$weight*($time - [lindex $times $j])/([lindex $times $k] - [lindex $times $j])}]
                }
            }
            set sum [expr {$sum + $weight*[lindex $values $k]}]
        }
        lappend resampled_times $time
        lappend resampled $sum
    }
    list $resampled_times $resampled
}

# Amplitudes of two tones and of their third- and fifth-order products on each side, as a dict
# of tone_low, tone_high, im3_low, im3_high, im5_low and im5_high.
proc model_fit::two_tone {times values low high} {
    set low [number $low "low tone"]
    set high [number $high "high tone"]
    if {!($high > $low)} { error "model_fit: the high tone $high Hz is not above the low tone $low Hz" }
    set spacing [expr {$high - $low}]
    set amplitudes [dict create]
    foreach {name frequency} [list tone_low $low tone_high $high \
                                   im3_low [expr {$low - $spacing}] im3_high [expr {$high + $spacing}] \
                                   im5_low [expr {$low - 2.0*$spacing}] im5_high [expr {$high + 2.0*$spacing}]] {
        dict set amplitudes $name [rfmeas::cabs [tone $times $values $frequency]]
    }
    return $amplitudes
}

# Input IP3 in dBm of a two-tone run, the mean of both sides.
proc model_fit::two_tone_iip3 {tone_dbm amplitudes} {
    set low [iip3_dbm $tone_dbm [dict get $amplitudes tone_low] [dict get $amplitudes im3_low]]
    set high [iip3_dbm $tone_dbm [dict get $amplitudes tone_high] [dict get $amplitudes im3_high]]
    expr {0.5*($low + $high)}
}

# Growth of a product in dB for each dB of input between two tone levels.
proc model_fit::slope {level_a product_a level_b product_b} {
    set level_a [number $level_a "first level"]
    set level_b [number $level_b "second level"]
    if {$level_a == $level_b} { error "model_fit: a slope needs two different levels" }
    foreach product [list $product_a $product_b] {
        if {!([number $product "product amplitude"] > 0.0)} { error "model_fit: a product amplitude must be above zero, not $product" }
    }
    expr {20.0*log10(double($product_b)/$product_a)/($level_b - $level_a)}
}

# Input power where the gain has fallen by 1 dB from the gain at the lowest level, interpolated
# between the levels around it. levels in dBm, gains in dB, in any order.
proc model_fit::compression_dbm {levels gains} {
    if {[llength $levels] != [llength $gains] || [llength $levels] < 2} {
        error "model_fit: compression needs at least two levels, each with its gain"
    }
    set pairs {}
    foreach level $levels gain $gains {
        lappend pairs [list [number $level "input level"] [number $gain "gain"]]
    }
    set pairs [lsort -real -index 0 $pairs]
    set target [expr {[lindex $pairs 0 1] - 1.0}]
    lassign [lindex $pairs 0] previous_level previous_gain
    foreach pair [lrange $pairs 1 end] {
        lassign $pair level gain
        if {$level == $previous_level} { error "model_fit: the level $level dBm is given twice" }
        if {$gain <= $target} {
            return [expr {$previous_level + ($target - $previous_gain)*($level - $previous_level)/($gain - $previous_gain)}]
        }
        set previous_level $level
        set previous_gain $gain
    }
    error "model_fit: the gain falls by less than 1 dB up to [lindex $pairs end 0] dBm"
}

# Input IP3 in dBm from the power of each tone and the output amplitudes of a tone and of the
# third-order product next to it.
proc model_fit::iip3_dbm {tone_dbm fundamental product} {
    set fundamental [number $fundamental "fundamental amplitude"]
    set product [number $product "third-order amplitude"]
    if {!($fundamental > 0.0) || !($product > 0.0)} { error "model_fit: IIP3 needs both amplitudes above zero" }
    if {!($product < $fundamental)} { error "model_fit: the third-order product is not below the fundamental" }
    expr {[number $tone_dbm "tone power"] + 10.0*log10($fundamental/$product)}
}
