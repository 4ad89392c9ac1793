package require Tcl 8.6
package provide esd_metal 0.1

namespace eval esd_metal {
    # HBM SOURCE
    variable hbm_capacitance 100e-12
    variable hbm_resistance 1500.0

    # METAL
    # Sheet resistance in ohm/sq, typical and high-end: the kit's typical interconnect technology
    # file and Magic's extraction rules for the kit. Thickness in um from the same file.
    variable sheet {Metal1 0.110 Metal2 0.088 Metal3 0.088 Metal4 0.088 Metal5 0.088 TopMetal1 0.018}
    variable sheet_max {Metal1 0.135 Metal2 0.103 Metal3 0.103 Metal4 0.103 Metal5 0.103 TopMetal1 0.021}
    variable thickness {Metal1 0.42 Metal2 0.49 Metal3 0.49 Metal4 0.49 Metal5 0.49 TopMetal1 2.0}

    # CUTS
    # Resistance a cut in ohm (typical and high-end, same sources), side in um and height in um,
    # the height being the dielectric between the two levels in the typical technology file.
    variable cut_resistance {Cont 17.0 Via1 9.0 Via2 9.0 Via3 9.0 Via4 9.0 TopVia1 2.2}
    variable cut_resistance_max {Cont 22.0 Via1 20.0 Via2 20.0 Via3 20.0 Via4 20.0 TopVia1 4.0}
    variable cut_side {Cont 0.16 Via1 0.19 Via2 0.19 Via3 0.19 Via4 0.19 TopVia1 0.42}
    variable cut_height {Cont 0.68 Via1 0.92 Via2 1.03 Via3 1.03 Via4 1.03 TopVia1 1.34}

    # DC LIMITS
    # 11 years at 105 C, the kit's process specification, section 2.15. A narrow line has a
    # limit of its own; a wider one scales with width.
    variable dc_per_um {Metal1 1.0e-3 Metal2 2.0e-3 Metal3 2.0e-3 Metal4 2.0e-3 Metal5 2.0e-3 TopMetal1 15.0e-3}
    variable dc_narrow {Metal1 {0.36 0.36e-3} Metal2 {0.30 0.6e-3} Metal3 {0.30 0.6e-3} Metal4 {0.30 0.6e-3} Metal5 {0.30 0.6e-3}}
    variable dc_cut {Cont 0.3e-3 Via1 0.4e-3 Via2 0.4e-3 Via3 0.4e-3 Via4 0.4e-3 TopVia1 1.4e-3}

    # MATERIALS
    variable tc1 3.53e-3           ;# 1/K, the kit's Rparasitic model of its metal
    variable heat_capacity 2.43e6  ;# J/(m^3 K), aluminium, 2.70 g/cm^3 times 0.897 J/(g K)
    variable tungsten_k 174.0      ;# W/(m K), tungsten at 300 K
}

# HBM WAVEFORM
# All of the capacitor's energy ends in the series resistor, so the integral of I squared is
# C V^2 / (2 R) whatever the rise. The DUT's few ohms are left out, which errs high.
proc esd_metal::hbm_i2t {volts} {
    variable hbm_capacitance
    variable hbm_resistance
    expr {$hbm_capacitance * $volts * $volts / (2.0 * $hbm_resistance)}
}

proc esd_metal::hbm_peak {volts} {
    variable hbm_resistance
    expr {abs($volts) / $hbm_resistance}
}

proc esd_metal::lookup {table key what} {
    if {![dict exists $table $key]} { error "esd_metal: no $what for layer $key" }
    dict get $table $key
}

# LINE RISE
# Adiabatic, with the resistivity rising as the line heats:
# dT = (exp(alpha rho integral(J^2) / cv) - 1) / alpha.
proc esd_metal::line_rise {layer width length share i2t} {
    variable sheet
    variable thickness
    variable tc1
    variable heat_capacity
    if {$width <= 0} { error "esd_metal: width $width of a $layer line" }
    set t [expr {[lookup $thickness $layer thickness] * 1e-6}]
    set rho [expr {[lookup $sheet $layer "sheet resistance"] * $t}]
    set area [expr {$width * 1e-6 * $t}]
    set x [expr {$rho * $share * $share * $i2t / ($heat_capacity * $area * $area)}]
    if {$tc1 * $x > 50} { return Inf }
    expr {(exp($tc1 * $x) - 1.0) / $tc1}
}

# CUT RISE
# A cut's heat leaves into the metal above and below within a few ns, far inside the zap, so
# its rise is quasi-static at the peak current: a rod heated along its height with both ends
# held, I^2 R h / (8 k A).
proc esd_metal::cut_rise {layer share peak} {
    variable cut_resistance
    variable cut_side
    variable cut_height
    variable tungsten_k
    set current [expr {$share * $peak}]
    set side [expr {[lookup $cut_side $layer "cut size"] * 1e-6}]
    set height [expr {[lookup $cut_height $layer "cut height"] * 1e-6}]
    set power [expr {$current * $current * [lookup $cut_resistance $layer "cut resistance"]}]
    expr {$power * $height / (8.0 * $tungsten_k * $side * $side)}
}

proc esd_metal::dc_limit {kind layer width} {
    variable dc_per_um
    variable dc_narrow
    variable dc_cut
    if {$kind eq "cut"} { return [lookup $dc_cut $layer "DC limit"] }
    if {[dict exists $dc_narrow $layer]} {
        lassign [dict get $dc_narrow $layer] narrow limit
        if {$width <= $narrow} { return $limit }
    }
    expr {[lookup $dc_per_um $layer "DC limit"] * $width}
}

# Resistance of one segment in series with the zap, typical or high-end.
proc esd_metal::resistance {segment {corner typical}} {
    variable sheet
    variable sheet_max
    variable cut_resistance
    variable cut_resistance_max
    dict with segment {}
    if {$kind eq "cut"} {
        set table [expr {$corner eq "max" ? $cut_resistance_max : $cut_resistance}]
        set piece [lookup $table $layer "cut resistance"]
    } else {
        set table [expr {$corner eq "max" ? $sheet_max : $sheet}]
        set piece [expr {[lookup $table $layer "sheet resistance"] * $length / $width}]
    }
    expr {$rfactor * $piece / $count}
}

# SEGMENT RECORDS
# One line a segment, as the walker prints it:
# segment BLOCK NAME KIND LAYER WIDTH LENGTH COUNT SHARE RFACTOR PATH
proc esd_metal::read_segments {text} {
    set segments {}
    set number 0
    foreach line [split $text "\n"] {
        incr number
        if {[string trim $line] eq ""} continue
        if {[llength $line] != 11 || [lindex $line 0] ne "segment"} {
            error "esd_metal: line $number is not a segment: $line"
        }
        lassign $line - block name kind layer width length count share rfactor path
        if {$kind ni {line cut}} { error "esd_metal: line $number has kind $kind" }
        foreach value [list $width $length $share $rfactor] {
            if {![string is double -strict $value]} { error "esd_metal: line $number has $value for a number" }
        }
        if {![string is integer -strict $count] || $count < 1} { error "esd_metal: line $number has count $count" }
        if {$share <= 0 || $share > 1 || $rfactor <= 0} { error "esd_metal: line $number has share $share, rfactor $rfactor" }
        if {$kind eq "line" && ($width <= 0 || $length <= 0)} { error "esd_metal: line $number has no width or length" }
        lappend segments [dict create block $block name $name kind $kind layer $layer width $width \
                              length $length count $count share $share rfactor $rfactor path $path]
    }
    if {[llength $segments] == 0} { error "esd_metal: no segment read" }
    return $segments
}

# Rise of one segment at an HBM level in volts.
proc esd_metal::rise {segment volts} {
    dict with segment {}
    if {$kind eq "cut"} {
        return [cut_rise $layer $share [hbm_peak $volts]]
    }
    line_rise $layer $width $length $share [hbm_i2t $volts]
}

# HAND-OFFS
# Least width of a line that carries a share of the zap at a given I2t and rises exactly the
# given limit, from inverting line_rise.
proc esd_metal::least_width {layer share i2t limit} {
    variable sheet
    variable thickness
    variable tc1
    variable heat_capacity
    if {!($share > 0) || !($i2t > 0) || !($limit > 0)} {
        error "esd_metal: share $share, I2t $i2t and limit $limit must be positive"
    }
    set t [expr {[lookup $thickness $layer thickness] * 1e-6}]
    set rho [expr {[lookup $sheet $layer "sheet resistance"] * $t}]
    set x [expr {log(1.0 + $tc1 * $limit) / $tc1}]
    expr {1e6 * $share / $t * sqrt($rho * $i2t / ($heat_capacity * $x))}
}

# Resistance that a band adds when the level above feeds it at one end in place of along its
# length. levels holds each drawn level's width in um, all in parallel through full via
# arrays. The clamp draws its current evenly over each span, and only one span conducts at a
# time. The worse end and the worse span are taken.
proc esd_metal::end_feed_resistance {levels band spans} {
    variable sheet
    if {[dict size $levels] == 0} { error "esd_metal: a band with no level" }
    set conductance 0.0
    dict for {layer width} $levels {
        if {![string is double -strict $width] || !($width > 0)} { error "esd_metal: $layer band width $width" }
        set conductance [expr {$conductance + $width / [lookup $sheet $layer "sheet resistance"]}]
    }
    lassign $band x0 x1
    if {[llength $spans] == 0} { error "esd_metal: no span draws current from the band" }
    set worst 0.0
    foreach span $spans {
        lassign $span a b
        if {!($a >= $x0 - 1.0 && $b <= $x1 + 1.0 && $b > $a)} { error "esd_metal: span $span lies off the band $band" }
        set a [expr {max($a, $x0)}]
        set b [expr {min($b, $x1)}]
        set spread [expr {($b - $a) / 3.0}]
        set worst [expr {max($worst, ($a - $x0 + $spread) / $conductance, ($x1 - $b + $spread) / $conductance)}]
    }
    return $worst
}

# POWER-UP SURGE
# A power-up surge of the rail clamp lasts about a microsecond, far longer than the ns in
# which a cut sheds its heat, and the rating takes every segment adiabatic at the surge's
# integral of I squared. It therefore errs high, for a cut most of all.
proc esd_metal::cut_adiabatic {layer share i2t} {
    variable cut_resistance
    variable cut_side
    variable cut_height
    variable tc1
    variable heat_capacity
    set side [expr {[lookup $cut_side $layer "cut size"] * 1e-6}]
    set height [expr {[lookup $cut_height $layer "cut height"] * 1e-6}]
    set energy [expr {$share * $share * $i2t * [lookup $cut_resistance $layer "cut resistance"]}]
    set x [expr {$energy / ($heat_capacity * $side * $side * $height)}]
    if {$tc1 * $x > 50} { return Inf }
    expr {(exp($tc1 * $x) - 1.0) / $tc1}
}

proc esd_metal::powerup_rise {segment i2t} {
    dict with segment {}
    if {$kind eq "cut"} {
        return [cut_adiabatic $layer $share $i2t]
    }
    line_rise $layer $width $length $share $i2t
}

# OPTIONS
# -name value pairs, each of the given names present once with a positive number.
proc esd_metal::read_options {arguments names} {
    set options [dict create]
    if {[llength $arguments] % 2} { error "esd_metal: options [list $arguments] are not name and value pairs" }
    foreach {option value} $arguments {
        set name [string range $option 1 end]
        if {[string index $option 0] ne "-" || $name ni $names} { error "esd_metal: unknown option $option" }
        if {[dict exists $options $name]} { error "esd_metal: $option given twice" }
        if {![string is double -strict $value] || !($value > 0) || $value == Inf} {
            error "esd_metal: $option has [list $value], not a positive number"
        }
        dict set options $name [expr {double($value)}]
    }
    foreach name $names {
        if {![dict exists $options $name]} { error "esd_metal: -$name is missing" }
    }
    return $options
}

proc esd_metal::dc_factor {segment volts} {
    dict with segment {}
    expr {$share * [hbm_peak $volts] / [dc_limit $kind $layer $width]}
}

# The segment with the highest value of a figure, which takes a segment and the given
# arguments. Ties keep the first.
proc esd_metal::worst {segments figure args} {
    set best {}
    set best_value -Inf
    foreach segment $segments {
        set value [$figure $segment {*}$args]
        if {![string is double -strict $value] || $value != $value} {
            error "esd_metal: [dict get $segment name] has $value for a figure"
        }
        if {$value > $best_value} {
            set best $segment
            set best_value $value
        }
    }
    if {$best eq ""} { error "esd_metal: no segment to judge" }
    list $best $best_value
}

# The worst of the segments of one kind (line or cut).
proc esd_metal::worst_of_kind {segments kind figure args} {
    if {$kind ni {line cut}} { error "esd_metal: no segment kind $kind" }
    set own {}
    foreach segment $segments {
        if {[dict get $segment kind] eq $kind} { lappend own $segment }
    }
    if {[llength $own] == 0} { error "esd_metal: no $kind segment to judge" }
    worst $own $figure {*}$args
}

# What the cut model leaves out, printed beside a cut's rise.
proc esd_metal::cut_caveat {layer} {
    if {$layer eq "Cont"} {
        return "both ends held at ambient, which is optimistic for a contact on a hot drain or source"
    }
    return "height taken with the metal below, which overstates a via's rise 1.6 to 1.9 times"
}

# Drawn resistance of every named path: path to ohms.
proc esd_metal::paths {segments {corner typical}} {
    set sums [dict create]
    foreach segment $segments {
        set path [dict get $segment path]
        if {$path eq "-"} continue
        set sum [expr {[dict exists $sums $path] ? [dict get $sums $path] : 0.0}]
        dict set sums $path [expr {$sum + [resistance $segment $corner]}]
    }
    return $sums
}

# NETLIST
# Value of a named Rparasitic line (xNAME A B Rparasitic r=VALUE) in SPICE text.
proc esd_metal::netlist_value {text name} {
    set found {}
    foreach line [split $text "\n"] {
        if {[regexp -nocase "^\\s*[string map {. \\.} $name]\\s+\\S+\\s+\\S+\\s+Rparasitic\\s+r=(\\S+)" $line -> value]} {
            lappend found $value
        }
    }
    if {[llength $found] != 1} { error "esd_metal: [llength $found] Rparasitic lines named $name" }
    set value [lindex $found 0]
    if {![regexp -nocase {^([0-9.eE+-]+)(m|u|k)?$} $value -> number unit]} {
        error "esd_metal: $name has r=$value"
    }
    set scale [dict get {"" 1.0 m 1e-3 u 1e-6 k 1e3} [string tolower $unit]]
    expr {$number * $scale}
}

# Netlist line that a walker's path stands for. A block whose devices conduct in turn behind
# one line names each device's path NAME/DEVICE, and each is compared with NAME alone.
proc esd_metal::netlist_name {path} {
    if {![regexp {^([A-Za-z][A-Za-z0-9_]*)(/[A-Za-z0-9_]+)?$} $path -> name]} {
        error "esd_metal: path $path names no netlist line"
    }
    return $name
}

# Number of kit MOS devices in one subcircuit of a SPICE netlist.
proc esd_metal::subckt_devices {text cell} {
    set inside 0
    set found 0
    set devices 0
    foreach line [split $text "\n"] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> name]} {
            set inside [expr {$name eq $cell}]
            if {$inside} { incr found }
        } elseif {[regexp -nocase {^\s*\.ends} $line]} {
            set inside 0
        } elseif {$inside && [regexp -nocase {^\s*x\S*\s.*\ssg13_lv_[np]mos\s} $line]} {
            incr devices
        }
    }
    if {$found != 1} { error "esd_metal: $found subcircuits named $cell in the netlist" }
    return $devices
}
