package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [file normalize [info script]]] ..]]
source [file join $root tcl esd_metal.tcl]
source [file join $root tcl python.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

proc segment_record {name kind layer width length count share {rfactor 1} {path -}} {
    dict create block b name $name kind $kind layer $layer width $width length $length \
        count $count share $share rfactor $rfactor path $path
}

# HBM WAVEFORM
test esd_metal-1 {2 kV puts 0.2 mJ into 1500 ohm and peaks at 1.33 A} -body {
    list [near [esd_metal::hbm_i2t 2000] 1.33333e-7 1e-5] [near [esd_metal::hbm_peak 2000] 1.33333 1e-5] \
        [near [esd_metal::hbm_i2t 4000] 5.33333e-7 1e-5] [near [esd_metal::hbm_peak -2000] 1.33333 1e-5]
} -result {1 1 1 1}

# LINE RISE
# Metal2, 10.8 um by 0.49 um, the whole 2 kV zap: alpha rho integral(J^2) / cv is
# 3.53e-3 * 4.312e-8 * 1.3333e-7 / (2.43e6 * (5.292e-12)^2) = 0.29821, so the rise is
# (exp(0.29821) - 1) / 3.53e-3 = 98.43 K.
test esd_metal-2 {a known Metal2 line} -body {
    near [esd_metal::line_rise Metal2 10.8 50 1.0 [esd_metal::hbm_i2t 2000]] 98.43 2e-3
} -result 1

# Half the current at twice the width, a quarter of the current density each time.
test esd_metal-3 {the rise follows share over width squared} -body {
    set i2t [esd_metal::hbm_i2t 2000]
    set full [esd_metal::line_rise Metal3 10.8 5 1.0 $i2t]
    list [near [esd_metal::line_rise Metal3 5.4 5 0.5 $i2t] $full 1e-9] \
        [expr {[esd_metal::line_rise Metal3 21.6 5 1.0 $i2t] < $full / 3.5}] \
        [expr {[esd_metal::line_rise Metal3 5.4 5 1.0 $i2t] > 4.0 * $full}]
} -result {1 1 1}

# TopMetal1, 2.42 um by 2.0 um: 3.53e-3 * 3.6e-8 * 1.3333e-7 / (2.43e6 * (4.84e-12)^2) = 0.29743.
test esd_metal-4 {a known TopMetal1 bar} -body {
    near [esd_metal::line_rise TopMetal1 2.42 10 1.0 [esd_metal::hbm_i2t 2000]] [expr {(exp(0.29743) - 1)/3.53e-3}] 2e-3
} -result 1

# CUT RISE
# A contact at 10 mA: 1.7 mW * 0.68 um / (8 * 174 * 0.0256 um^2) = 32.43 K.
test esd_metal-5 {a known contact} -body {
    near [esd_metal::cut_rise Cont 0.0075 1.33333] 32.43 2e-3
} -result 1

# DC FACTOR
test esd_metal-6 {narrow and wide lines and a via against the DC limit} -body {
    list [near [esd_metal::dc_factor [segment_record a line Metal1 0.3 1 1 1.0] 2000] [expr {1.33333/0.36e-3}] 1e-5] \
        [near [esd_metal::dc_factor [segment_record b line Metal2 5.0 1 1 0.5] 2000] [expr {0.666667/10e-3}] 1e-5] \
        [near [esd_metal::dc_factor [segment_record c cut Via1 0 0 10 0.01] 2000] [expr {0.0133333/0.4e-3}] 1e-5]
} -result {1 1 1}

# WORST OF SEVERAL
test esd_metal-7 {the worst segment is found in either order} -body {
    set narrow [segment_record narrow line Metal1 0.5 10 4 0.25]
    set wide [segment_record wide line Metal1 5.0 10 1 1.0]
    set first [lindex [esd_metal::worst [list $narrow $wide] esd_metal::rise 2000] 0]
    set second [lindex [esd_metal::worst [list $wide $narrow] esd_metal::rise 2000] 0]
    list [dict get $first name] [dict get $second name]
} -result {narrow narrow}

test esd_metal-8 {a cut can be the worst in either order} -body {
    set line [segment_record bar line TopMetal1 20 10 1 1.0]
    set contact [segment_record contact cut Cont 0 0 100 0.01]
    set first [lindex [esd_metal::worst [list $line $contact] esd_metal::rise 2000] 0]
    set second [lindex [esd_metal::worst [list $contact $line] esd_metal::rise 2000] 0]
    list [dict get $first name] [dict get $second name]
} -result {contact contact}

# PATH RESISTANCE
# 132 islands of one contact (17 ohm) and four Via1 (9/4 ohm), and two Metal5 rows of
# 0.088 * 20 / 1 ohm fed along their length (a third in series).
test esd_metal-9 {a drain path adds up its segments} -body {
    set segments [list \
        [segment_record contact cut Cont 0 0 132 0.0076 1 xrdrain_n] \
        [segment_record via1 cut Via1 0 0 528 0.0019 1 xrdrain_n] \
        [segment_record row line Metal5 1.0 20 2 0.5 [expr {1/3.0}] xrdrain_n] \
        [segment_record ring line Metal1 2.0 8 1 1.0 1 xrsource_n]]
    set sums [esd_metal::paths $segments]
    list [near [dict get $sums xrdrain_n] [expr {17/132.0 + 9/528.0 + 0.088*20/3.0/2}] 1e-9] \
        [near [dict get $sums xrsource_n] 0.44 1e-9] \
        [near [dict get [esd_metal::paths $segments max] xrsource_n] 0.54 1e-9]
} -result {1 1 1}

# NETLIST VALUES
test esd_metal-10 {an Rparasitic value is read with its unit} -body {
    set text "xrpad RFIN PAD Rparasitic r=0.25\nxrdrain_n PAD drain_n Rparasitic r=310m ; drawn\n"
    list [esd_metal::netlist_value $text xrpad] [esd_metal::netlist_value $text xrdrain_n]
} -result {0.25 0.31}

test esd_metal-11 {a path missing from the netlist fails} -body {
    esd_metal::netlist_value "xrpad RFIN PAD Rparasitic r=0.25\n" xrdrain_p
} -returnCodes error -result {esd_metal: 0 Rparasitic lines named xrdrain_p}

test esd_metal-12 {a netlist value that is no number fails} -body {
    esd_metal::netlist_value "xrpad RFIN PAD Rparasitic r={rpad}\n" xrpad
} -returnCodes error -result {esd_metal: xrpad has r={rpad}}

# SEGMENT RECORDS
test esd_metal-13 {a walker's line is read} -body {
    set segments [esd_metal::read_segments "segment clamp_n contact cut Cont 0.0000 0.0000 132 0.00757576 1 xrdrain_n\n"]
    dict get [lindex $segments 0] count
} -result 132

test esd_metal-14 {a garbled walker output fails} -body {
    esd_metal::read_segments "segment clamp_n contact cut Cont 0.0000 0.0000 132 0.0075\nTraceback (most recent call last):"
} -returnCodes error -match glob -result {esd_metal: line 1 is not a segment*}

test esd_metal-15 {an empty walker output fails} -body {
    esd_metal::read_segments "\n\n"
} -returnCodes error -result {esd_metal: no segment read}

test esd_metal-16 {a share above one fails} -body {
    esd_metal::read_segments "segment b ring line Metal1 2.0 8.0 1 1.5 1 -"
} -returnCodes error -match glob -result {esd_metal: line 1 has share 1.5*}

test esd_metal-17 {an unknown layer fails} -body {
    esd_metal::line_rise Metal9 1.0 1.0 1.0 1e-7
} -returnCodes error -result {esd_metal: no thickness for layer Metal9}

# NETLIST NAMES
test esd_metal-22 {a device's path is compared with its netlist line} -body {
    list [esd_metal::netlist_name xrvssrf_drain/negative] [esd_metal::netlist_name xrdrain_n]
} -result {xrvssrf_drain xrdrain_n}

test esd_metal-23 {a path that names no netlist line fails} -body {
    esd_metal::netlist_name /negative
} -returnCodes error -result {esd_metal: path /negative names no netlist line}

test esd_metal-24 {a path with two device names fails} -body {
    esd_metal::netlist_name xrvssrf_drain/negative/positive
} -returnCodes error -result {esd_metal: path xrvssrf_drain/negative/positive names no netlist line}

test esd_metal-25 {values of two devices behind one line are each compared with it} -body {
    set text "xrvssrf_drain a b Rparasitic r=0.1077\n"
    set segments [list [segment_record c cut Cont 0 0 100 0.01 1 xrvssrf_drain/negative] \
                       [segment_record c cut Cont 0 0 50 0.02 1 xrvssrf_drain/positive]]
    set result {}
    dict for {path sum} [esd_metal::paths $segments] {
        lappend result $path [format %.3f $sum] [esd_metal::netlist_value $text [esd_metal::netlist_name $path]]
    }
    set result
} -result {xrvssrf_drain/negative 0.170 0.1077 xrvssrf_drain/positive 0.340 0.1077}

# EXTRACTED DEVICES
test esd_metal-20 {devices are counted in the named subcircuit only} -body {
    set text ".subckt gimclamp_clamp_n PAD VSS\nX0 PAD VSS VSS VSS sg13_lv_nmos w=0.3u\nX1 VSS VSS PAD VSS sg13_lv_nmos w=0.3u\n.ends\n.subckt other A B\nX2 A B B B sg13_lv_pmos w=1u\n.ends"
    list [esd_metal::subckt_devices $text gimclamp_clamp_n] [esd_metal::subckt_devices $text other]
} -result {2 1}

test esd_metal-21 {a subcircuit missing from the netlist fails} -body {
    esd_metal::subckt_devices ".subckt other A B\n.ends" gimclamp_clamp_p
} -returnCodes error -result {esd_metal: 0 subcircuits named gimclamp_clamp_p in the netlist}

# GDS
# The walkers read the GDS with KLayout's Python module, which must refuse a missing or garbled file.
proc run_walker {gds_dir} {
    set python [python_exe]
    catch {exec $python [file join $::root scripts esd_metal.py] $gds_dir clamp_n 2>@1} output options
    list [dict get $options -code] $output
}

test esd_metal-18 {a missing GDS fails} -body {
    lassign [run_walker [file join [makeDirectory empty_gds]]] code output
    list $code [string match "*no GDS at*" $output]
} -result {1 1}

test esd_metal-19 {a garbled GDS fails} -body {
    set folder [makeDirectory garbled_gds]
    file copy -force [file join $root tests cases garbled.txt] [file join $folder gimclamp_clamp_n.gds]
    lassign [run_walker $folder] code output
    list $code [string match "esd_metal: *" $output]
} -result {1 1}

# BAND PINS
# The walkers take each pin of the VSSRF clamp and the rail clamp as its whole TopMetal1 band,
# so a pin on part of a band, or none, must stop them before any path is summed. Bands with no
# devices pass the pin check and stop at the devices.
proc run_band_walker {option {block vssrf_clamp}} {
    set folder [makeDirectory ${block}_pins_$option]
    exec [python_exe] [file join $::root tests cases band_pins.py] $folder $option $block
    catch {exec [python_exe] [file join $::root scripts esd_metal.py] $folder $block 2>@1} output options
    list [dict get $options -code] [lindex [split $output "\n"] 0]
}

test esd_metal-26 {whole-band pins pass the pin check} -body {
    run_band_walker whole
} -result {1 {esd_metal: vssrf_clamp: no gate under the bands}}

test esd_metal-27 {a pin on half of its band fails} -body {
    lassign [run_band_walker half] code output
    list $code [string match "esd_metal: vssrf_clamp: VSS pin shape * is not its whole TopMetal1 band *" $output]
} -result {1 1}

test esd_metal-28 {a missing pin fails} -body {
    run_band_walker missing
} -result {1 {esd_metal: vssrf_clamp: 0 pin shapes of VSS, expected one}}

test esd_metal-33 {whole-band pins of the rail clamp pass the pin check} -body {
    run_band_walker whole rail_clamp
} -result {1 {esd_metal: rail_clamp: 0 clamp fingers under the bands}}

test esd_metal-34 {a rail clamp pin on half of its band fails} -body {
    run_band_walker half rail_clamp
} -result {1 {esd_metal: rail_clamp: VSS pin shape (-1.000, -5.000, 105.050, 4.500) is not its whole TopMetal1 band (-1.000, -5.000, 211.100, 4.500)}}

test esd_metal-35 {a missing rail clamp pin fails} -body {
    run_band_walker missing rail_clamp
} -result {1 {esd_metal: rail_clamp: 0 pin shapes of VSS, expected one}}

# WAFFLE PINS
# The source path leaves the Metal5 ring on all four sides and the drain path leaves the whole
# plate, so a pin on one side of the ring or on part of the plate must stop the walk before any
# path is summed. Pins that match pass the check and stop at the missing drains.
proc run_waffle_walker {option} {
    set folder [makeDirectory waffle_pins_$option]
    exec [python_exe] [file join $::root tests cases waffle_pins.py] $folder $option
    catch {exec [python_exe] [file join $::root scripts esd_metal.py] $folder clamp_n 2>@1} output options
    list [dict get $options -code] [lindex [split $output "\n"] 0]
}

test esd_metal-29 {pins on the whole ring and plate pass the pin check} -body {
    run_waffle_walker whole
} -result {1 {esd_metal: clamp_n: no TopVia1 over the drains}}

test esd_metal-30 {a source pin on one side of the ring fails} -body {
    run_waffle_walker bottom
} -result {1 {esd_metal: clamp_n: VSS pin shapes leave the top, left and right sides of the Metal5 source ring bare, but the source path leaves the ring on all four sides}}

test esd_metal-31 {a pad pin on half of the plate fails} -body {
    lassign [run_waffle_walker pad_half] code output
    list $code [string match "esd_metal: clamp_n: PAD pin shapes cover 50.0% of the TopMetal1 plate *" $output]
} -result {1 1}

test esd_metal-32 {a missing source pin fails} -body {
    run_waffle_walker missing
} -result {1 {esd_metal: clamp_n: no pin shape of VSS}}

# WORST LINE AND WORST CUT
test esd_metal-36 {the worst line and the worst cut are found in either order} -body {
    set narrow [segment_record narrow line Metal1 0.5 10 4 0.25]
    set wide [segment_record wide line Metal1 5.0 10 1 1.0]
    set few [segment_record few cut Via1 0 0 10 0.1]
    set many [segment_record many cut Via1 0 0 100 0.01]
    set result {}
    foreach order [list [list $narrow $few $wide $many] [list $many $wide $few $narrow]] {
        lappend result [dict get [lindex [esd_metal::worst_of_kind $order line esd_metal::rise 2000] 0] name] \
            [dict get [lindex [esd_metal::worst_of_kind $order cut esd_metal::rise 2000] 0] name]
    }
    set result
} -result {narrow few narrow few}

# A contact at 13.3 mA, as on each of clamp_n's 100 drain islands: 57.7 K, four times that at 4 kV.
test esd_metal-37 {the worst cut's rise is the cut's own} -body {
    set contact [segment_record drain cut Cont 0 0 100 0.01]
    set via [segment_record via cut Via2 0 0 400 0.0025]
    lassign [esd_metal::worst_of_kind [list $via $contact] cut esd_metal::rise 2000] worst rise
    lassign [esd_metal::worst_of_kind [list $contact $via] cut esd_metal::rise 4000] - rise_4kv
    list [dict get $worst name] [format %.1f $rise] [format %.1f $rise_4kv]
} -result {drain 57.7 230.7}

test esd_metal-38 {a block with no cut fails} -body {
    esd_metal::worst_of_kind [list [segment_record bar line Metal1 1.0 1 1 1.0]] cut esd_metal::rise 2000
} -returnCodes error -result {esd_metal: no cut segment to judge}

test esd_metal-39 {no segment at all fails} -body {
    esd_metal::worst {} esd_metal::rise 2000
} -returnCodes error -result {esd_metal: no segment to judge}

test esd_metal-40 {a kind that is neither line nor cut fails} -body {
    esd_metal::worst_of_kind [list [segment_record bar line Metal1 1.0 1 1 1.0]] via esd_metal::rise 2000
} -returnCodes error -result {esd_metal: no segment kind via}

test esd_metal-41 {each cut names the limit of its model} -body {
    list [string match "*hot drain*" [esd_metal::cut_caveat Cont]] [string match "*1.6 to 1.9 times*" [esd_metal::cut_caveat Via3]]
} -result {1 1}

# POWER-UP SURGE
# Via2 carrying 0.5 mA of a surge's 2e-6 A^2 s: 0.0005^2 * 2e-6 * 9 ohm over
# 2.43e6 * 0.19^2 * 1.03 um^3 is 49.80 K, so the rise is (exp(3.53e-3 * 49.80) - 1) / 3.53e-3 = 54.45 K.
test esd_metal-42 {a known via under a power-up surge} -body {
    near [esd_metal::powerup_rise [segment_record via cut Via2 0 0 2000 0.0005] 2e-6] 54.45 2e-3
} -result 1

test esd_metal-43 {a line under a surge of the 4 kV zap's I2t rises as in that zap} -body {
    set line [segment_record column line Metal1 0.26 0.41 200 0.005]
    list [near [esd_metal::powerup_rise $line [esd_metal::hbm_i2t 4000]] [esd_metal::rise $line 4000] 1e-9] \
        [expr {[esd_metal::powerup_rise $line 2e-6] > 3.0 * [esd_metal::powerup_rise $line 0.5e-6]}]
} -result {1 1}

test esd_metal-44 {the surge is read from the command line} -body {
    set options [esd_metal::read_options {-powerup_i2t 2e-6} powerup_i2t]
    list [dict keys $options] [expr {[dict get $options powerup_i2t] == 2e-6}]
} -result {powerup_i2t 1}

test esd_metal-45 {a missing surge fails} -body {
    esd_metal::read_options {} powerup_i2t
} -returnCodes error -result {esd_metal: -powerup_i2t is missing}

test esd_metal-46 {a surge without its value fails} -body {
    esd_metal::read_options {-powerup_i2t} powerup_i2t
} -returnCodes error -result {esd_metal: options -powerup_i2t are not name and value pairs}

test esd_metal-47 {a garbled or negative surge fails} -body {
    set result {}
    foreach value {2e-6u -2e-6 0 NaN} {
        lappend result [catch {esd_metal::read_options [list -powerup_i2t $value] powerup_i2t}]
    }
    set result
} -result {1 1 1 1}

test esd_metal-48 {an unknown option fails} -body {
    esd_metal::read_options {-powerup 2e-6} powerup_i2t
} -returnCodes error -result {esd_metal: unknown option -powerup}

# HAND-OFF WIDTHS
# TopMetal1 with the whole 2 kV zap reaches 100 K at 2.401 um (esd_metal-4 has 98.3 K at 2.42 um),
# and 4 kV needs twice the width.
test esd_metal-49 {least width of a TopMetal1 strap for the whole zap} -body {
    set width [esd_metal::least_width TopMetal1 1.0 [esd_metal::hbm_i2t 2000] 100.0]
    list [format %.3f $width] \
        [near [esd_metal::least_width TopMetal1 1.0 [esd_metal::hbm_i2t 4000] 100.0] [expr {2 * $width}] 1e-9] \
        [near [esd_metal::least_width TopMetal1 0.5 [esd_metal::hbm_i2t 2000] 100.0] [expr {$width / 2}] 1e-9] \
        [near [esd_metal::line_rise TopMetal1 $width 10 1.0 [esd_metal::hbm_i2t 2000]] 100.0 1e-9]
} -result {2.401 1 1 1}

test esd_metal-50 {a least width with no current fails} -body {
    esd_metal::least_width Metal5 0 1e-7 100.0
} -returnCodes error -result {esd_metal: share 0, I2t 1e-7 and limit 100.0 must be positive}

# TopMetal1 10 um wide, 100 um long: 0.18 ohm end to end. Fed at one end and drawn evenly along
# the whole band it adds a third, 60 mohm. Drawn over the right half only, the left end is
# worse: 50 um plus a third of 50 um, 120 mohm. A Metal5 band of the same width beside it
# brings the first to 100/3 um over (10/0.018 + 10/0.088) um/ohm, 49.8 mohm.
test esd_metal-51 {a band fed from one end} -body {
    set levels {TopMetal1 10.0}
    list [format %.4f [esd_metal::end_feed_resistance $levels {0 100} {{0 100}}]] \
        [format %.4f [esd_metal::end_feed_resistance $levels {0 100} {{50 100}}]] \
        [format %.4f [esd_metal::end_feed_resistance $levels {0 100} {{50 100} {0 50}}]] \
        [format %.4f [esd_metal::end_feed_resistance $levels {0 100} {{0 50} {50 100}}]] \
        [format %.4f [esd_metal::end_feed_resistance {TopMetal1 10.0 Metal5 10.0} {0 100} {{0 100}}]]
} -result {0.0600 0.1200 0.1200 0.1200 0.0498}

test esd_metal-52 {a band with no span or no level fails} -body {
    list [catch {esd_metal::end_feed_resistance {TopMetal1 10.0} {0 100} {}} first] $first \
        [catch {esd_metal::end_feed_resistance {} {0 100} {{0 100}}} second] $second \
        [catch {esd_metal::end_feed_resistance {TopMetal1 x} {0 100} {{0 100}}} third] $third
} -result {1 {esd_metal: no span draws current from the band} 1 {esd_metal: a band with no level} 1 {esd_metal: TopMetal1 band width x}}

cleanupTests
