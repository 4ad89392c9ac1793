# Z2, Z4, Z7 and Q3: pins and heating of the drawn zap path

Each waffle clamp now draws its rail pin (VSS on clamp_n, VDD on clamp_p) as four Metal5 pin
shapes, one on each side of the source ring, so the level above joins the ring on every side by
which the source path takes the current out. The PAD pin is the whole TopMetal1 plate, and the
rail clamp and the VSSRF clamp keep a pin on the whole of each TopMetal1 band. The pad
subcircuit keeps its values (xrsource_n 141 mohm, xrsource_p 123 mohm), because they were
already worked for an exit on all four sides.

Before esd_metal walks a block it reads the pin shapes from the same GDS and stops when they
differ from the exit that the walk assumes:

| block | pin | the walk assumes | the bench stops on |
|---|---|---|---|
| clamp_n, clamp_p | PAD, TopMetal1 | current leaves the whole plate | a pin on part of the plate, or beyond it |
| clamp_n, clamp_p | VSS or VDD, Metal5 | current leaves every side of the source ring | a side with less than 99.9% of its area under a pin, a pin beyond the ring, a pin on another layer |
| rail_clamp | VDD and VSS, TopMetal1 | the level above joins each band anywhere along it | a pin that is not exactly its whole band, or more than one pin shape |
| vssrf_clamp | VSSRF and VSS, TopMetal1 | as the rail clamp | as the rail clamp |

A stopped bench gives no figure, so esd_metal_rise, esd_metal_rise_powerup and
esd_path_resistance all fail.

## Runs

Every figure below comes from the built GDS of the drawn blocks and the kit's typical sheet and
cut values, with the device count taken from signoff's extraction.

- `make layout`, then `signoff run signoff/gimclamp_clamp_n.toml`, the same for
  gimclamp_clamp_p.toml and gimclamp_clamp_n_stripe.toml: SIGNOFF PASS on all three. DRC, LVS
  and extraction pass with the four pin shapes, and the extracted clamp_n has the ports PAD and
  VSS once each. The waffle_drain_row fault of clamp_n is still caught.
- `signoff sim signoff/gimclamp.toml esd_metal -j 1 --corner tt` (15 s): esd_metal_rise
  58.7 K, esd_path_resistance 0.31%, esd_metal_rise_powerup 92.1 K.
- `tclsh tests/all.tcl`: 173 passed. The new cases on generated GDS files (tests/cases
  waffle_pins.py and band_pins.py) show that a VSS pin on the bottom side of the ring alone, a PAD
  pin on half of the plate, a rail clamp pin on half of its band and a missing pin each stop the
  walk.
- A copy with the rail pins drawn on the bottom side of each ring alone, as in Release 1.1, was
  built and run with `signoff sim signoff/gimclamp.toml esd_metal -j 1 --corner tt`. The bench
  stopped with "clamp_n: VSS pin shapes leave the top, left and right sides of the Metal5 source
  ring bare", and signoff's LVS of clamp_n still passed on it.

## Worst line and worst cut

esd_metal prints each block's worst metal line and worst cut at 2 and 4 kV. A cut's rise is
quasi-static at the peak current with both ends held at ambient, which is optimistic for a
contact on a device's own hot drain or source. The cut heights include the metal below, which
overstates a via's rise 1.6 to 1.9 times.

| block | worst line, 2 kV | 4 kV | worst cut, 2 kV | 4 kV |
|---|---|---|---|---|
| clamp_n | source_lines, Metal1 0.52 um, 42.2 mA, 58.7 K | 318.2 K | drain_contacts, 13.3 mA a contact, 57.7 K | 230.7 K |
| clamp_p | source_lines, Metal1 0.48 um, 37.7 mA, 54.5 K | 289.4 K | drain_contacts, 10.1 mA a contact, 33.1 K | 132.4 K |
| rail_clamp | drain_metal1_columns, Metal1 0.26 um, 6.7 mA, 5.4 K | 22.1 K | drain_via2, 0.7 mA a via, 0.1 K | 0.3 K |
| vssrf_clamp | negative_drain_metal1_columns, Metal1 0.26 um, 13.3 mA, 22.1 K | 99.2 K | negative_drain_via2, 6.7 mA a via, 8.2 K | 32.8 K |

In clamp_n the drain contact of each island is within 1 K of the worst line at 2 kV. At 4 kV both
pad clamps exceed 100 K in their source mesh lines and in their drain contacts.

## Planted fault clamp_n_source_mesh

tests/faults/clamp_n_source_mesh.patch draws clamp_n's source mesh lines 0.36 um wide in place of
0.52 um. On a copy with the patch applied, `make layout`, then
`signoff run signoff/gimclamp_clamp_n.toml --only lvs,drc,pex` passed, and
`signoff sim signoff/gimclamp.toml esd_metal -j 1 --corner tt` read:

| figure | clean | with the fault |
|---|---|---|
| worst_rise_k (esd_metal_rise, at most 100 K) | 58.7 | 135.1, missed |
| r_source_n_mohm, drawn | 140.8 | 146.6 |
| path_error_pct (esd_path_resistance, at most 10%) | 0.31 | 3.85, met |

Its entry in signoff/gimclamp.toml expects esd_metal_rise to fail. The half_drain_vias patch was
made again on the moved lines of layout/waffle.tcl and still reads 15.83% on a patched copy, with
the rise unchanged at 58.7 K. Neither fault was run through `signoff run` here.

## Rail path at a power-up surge

A power-up firing of the rail clamp can pass more I2t through its path than the zap. The bench
takes the surge's integral of I squared from its command line (`-powerup_i2t`, in A^2 s) and
rates every segment of the rail clamp's own drawn path with the whole surge, each adiabatic. For
a surge of about a microsecond this errs high, a little for a line and by far for a cut, which
sheds its heat within a few ns. The configuration holds 2e-6 A^2 s in place until the power-up
benches give the surge.

| at 2e-6 A^2 s | segment | rise |
|---|---|---|
| worst line | drain_metal1_columns, Metal1 0.26 um | 92.1 K |
| worst cut | drain_via2 | 54.4 K |

By the same formula the Metal1 columns reach 100 K at about 2.15e-6 A^2 s, so a larger surge
misses esd_metal_rise_powerup. The buses between the blocks are not drawn and are not rated.
