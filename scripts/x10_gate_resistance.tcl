# Noise figure at tt with M1's drawn gate access in series on the extracted core, and on the
# schematic with M1 and M2 split finger by finger as Magic extracts them. The runs are made
# in a copy of the project, so the product's netlists stay as they are. Needs make layout.
set root [file normalize [pwd]]
source [file join $root tcl textfile.tcl]

# DRAWN GATE ACCESS OF M1
# Counts and sizes of the built GDS of lna_core: 48 fingers of 2.5 um by 0.13 um, a 0.16 um
# contact on a 0.30 um poly head at each end of every finger, 0.07 um of 0.13 um poly from the
# head to the channel, and an upper and a lower gate bar of Metal1 (24.48 by 0.21 um) under
# Metal2 (24.48 by 0.20 um) with a Via1 at every finger, fed from the GATE pin on the left rail.
set contact 17.0
set poly_sheet 7.0
set end [expr {$contact + $poly_sheet*(0.15/0.30 + 0.07/0.13)}]
set finger_access [expr {$end/2.0}]
set channel_poly [expr {$poly_sheet*(2.5/0.13)/12.0}]
set bar [expr {1.0/(1.0/(0.110*24.48/0.21) + 1.0/(0.088*24.48/0.20))}]
set bars [expr {$bar/3.0/2.0}]
set access [expr {$bars + $finger_access/48.0}]
set access_channel [expr {$access + $channel_poly/48.0}]
puts [format "end of a finger %.2f ohm, finger access %.2f ohm, channel poly %.2f ohm, one bar %.2f ohm" \
          $end $finger_access $channel_poly $bar]
puts [format "bars fed from one end %.3f ohm, M1 gate access %.3f ohm, with the channel poly %.3f ohm" \
          $bars $access $access_channel]

# PROJECT COPY
set copy [file join $root build x10_gate_resistance]
file delete -force $copy
file mkdir [file join $copy build]
foreach item {benches spice signoff tcl model scripts Makefile} {
    file copy [file join $root $item] [file join $copy $item]
}
file copy [file join $root build gds] [file join $copy build gds]
set lna_path [file join $copy spice gimclamp_lna.spice]
set core_path [file join $copy spice gimclamp_lna_core.spice]
set lna [read_file $lna_path]
set core [read_file $core_path]
set core_line {xcore gate source drain CASCODE VSS gimclamp_lna_core}
if {[string first $core_line $lna] < 0} { error "x10: no line '$core_line' in the LNA" }

proc noise_figure {label options} {
    set log [exec signoff sim signoff/gimclamp.toml noise --corner tt --samples 0 -j 1 {*}$options 2>@1]
    if {![regexp -line {nf_db=([-0-9.eE+]+)} $log -> nf]} { error "x10: no nf_db for $label:\n$log" }
    puts [format "| %s | %.3f |" $label $nf]
}

# RUNS
cd $copy
puts "| run | nf_db at tt (dB) |"
puts "|---|---|"
noise_figure "extracted core" {}
foreach {label resistance} [list "extracted core, drawn gate access in series" $access \
                                 "extracted core, access and channel poly in series" $access_channel \
                                 "extracted core, 2.8 ohm in series" 2.8] {
    write_file $lna_path [string map [list $core_line \
        "xrgate gate gate_core Rparasitic r=[format %.4f $resistance]\nxcore gate_core source drain CASCODE VSS gimclamp_lna_core"] $lna]
    noise_figure $label {}
}
write_file $lna_path $lna
noise_figure "schematic, one instance a device" --schematic

# One line a finger, as Magic extracts the drawn devices.
set split ".subckt gimclamp_lna_core GATE SOURCE DRAIN CASCODE VSS\n"
for {set finger 1} {$finger <= 48} {incr finger} {
    append split "xm1_$finger mid GATE SOURCE VSS sg13_lv_nmos w=2.5u l=0.13u ng=1 rfmode=1\n"
    append split "xm2_$finger DRAIN CASCODE mid VSS sg13_lv_nmos w=3.5u l=0.13u ng=1 rfmode=1\n"
}
append split ".ends gimclamp_lna_core\n"
write_file $core_path $split
noise_figure "schematic, one instance a finger" --schematic
