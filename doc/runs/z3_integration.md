# Z3: hand-offs to the level above

Until the top level is drawn, every hand-off of the zap path to it is given here as the least
width of its strap and the join that the netlist's path resistance assumes.
`tclsh scripts/z3_handoff.tcl` (after `make layout`) reads the built GDS through esd_metal's
walkers and scripts/esd_handoff.py and prints the table with esd_metal's own procs. The least
width is the width at which a strap of that metal rises exactly 100 K in the adiabatic model of
esd_metal, carrying its share of the zap with the kit's typical sheet resistance and thickness.
The zap's I2t is C V^2 / 2R of the 100 pF and 1500 ohm source. 4 kV has four times the I2t and needs twice the
width.

The last column is the resistance that a band adds when the level above feeds it at one end in
place of along its length. The band's Metal3 to TopMetal1 are taken in parallel, as drawn, and
the clamp draws its current evenly along its row. In the VSSRF clamp only one device conducts in
each polarity, so the device at the far end from the feed is taken.

## Table

Output of `tclsh scripts/z3_handoff.tcl` on the layout of this release:

| hand-off | metal | share of the zap | least width at 2 kV, um | least width at 4 kV, um | join | a one-end feed adds |
|---|---|---|---|---|---|---|
| bond pad to the clamp_n plate | TopMetal1 | 1.000 | 2.4 | 4.8 | one whole edge, 17.78 um | - |
| bond pad to the clamp_p plate | TopMetal1 | 1.000 | 2.4 | 4.8 | one whole edge, 16.80 um | - |
| VSS bus to the clamp_n ring, a strap a side | Metal5 | 0.250 | 2.7 | 5.4 | all four sides, each along 17.68 um | - |
| VSS bus up to the four straps of clamp_n | Metal5 | 1.000 | 10.7 | 21.5 | - | - |
| VDD bus to the clamp_p ring, a strap a side | Metal5 | 0.266 | 2.9 | 5.7 | all four sides, each along 16.46 um | - |
| VDD bus up to the four straps of clamp_p | Metal5 | 1.000 | 10.7 | 21.5 | - | - |
| VDD bus to the rail_clamp band | TopMetal1 | 1.000 | 2.4 | 4.8 | one long edge, 207.1 um | 79.1 mohm |
| VSS bus to the rail_clamp band | TopMetal1 | 1.000 | 2.4 | 4.8 | one long edge, 212.1 um | 85.7 mohm |
| VSSRF bus to the vssrf_clamp band | TopMetal1 | 1.000 | 2.4 | 4.8 | one long edge, 211.1 um | 216.8 mohm |
| VSS bus to the vssrf_clamp band | TopMetal1 | 1.000 | 2.4 | 4.8 | one long edge, 211.1 um | 282.4 mohm |

The share of a ring side is the largest side share of esd_metal's mesh solve. These figures agree
with the design review's finding Z3: TopMetal1 2.4 um at 2 kV and 4.8 um at 4 kV, Metal5
10.7 um, and about 80 mohm added to each 16 mohm path of the rail clamp by a band fed from one
end. A VSSRF clamp band fed from one end adds 216.8 and 282.4 mohm, two and five times the clamp's
own drain and tap paths (107.7 and 55.2 mohm), so those bands must also be joined along their
length.

## Rail clamp bands at a power-up surge

A power-up firing of the rail clamp runs its whole surge through the VDD and VSS hand-offs of
the rail clamp. `tclsh scripts/z3_handoff.tcl -powerup_i2t 2e-6` adds the least width of those
straps at the surge, here at the 2e-6 A^2 s that the configuration holds in place until the
power-up benches give the figure:

| hand-off at a power-up surge of 2e-06 A^2 s | metal | least width, um |
|---|---|---|
| VDD bus to the rail_clamp band | TopMetal1 | 9.3 |
| VSS bus to the rail_clamp band | TopMetal1 | 9.3 |

The strap is taken adiabatic over the surge, which errs high for a surge of about a microsecond.

## Not covered

- The bus resistance budget and the pad peak's slope against it (esd_pos at 85 C with the buses at
  0.1, 0.25 and 0.5 ohm) were not run.
