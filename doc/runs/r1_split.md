# R1: pad clamp forward drop against device count

Both pad clamps are drawn as waffles with one device per 0.38 um drain island, 105 islands each
(spice/gimclamp_clamp_n.spice and spice/gimclamp_clamp_p.spice, written by tcl/gen_clamps.tcl).
The PSP junction in the kit has no series resistance and is linear above about 1.5 mA an
instance, so the simulated forward drop at ampere currents depends on how the clamp is split.
This run shows how far the pad peak moves with the split, at the same total width, junction area
and perimeter.

## Run

`tclsh scripts/r1_split.tcl` generates both clamps at 1, 10, 105 and 210 devices into
build/r1_split/, then runs benches/esd_pos.sp and benches/esd_neg.sp unchanged against them at
tt, 1.2 V, 27 C with the kit's models, the same options as the signoff configuration and the
other blocks from spice/. It runs outside CI and takes about a minute. Every figure is from the
schematic.

The front end carries 0.19 ohm of contact and spreading resistance in series with each clamp
(about 20 ohm an island), and the ESD decks run for 1.5 us.

## Results

| devices per clamp | vpad_peak_v, +2 kV (V) | vpad_peak_v, -2 kV (V) | vdd_peak_v, +2 kV (V) |
|---|---|---|---|
| 1 | 10.991 | 11.820 | 2.771 |
| 10 | 4.974 | 3.307 | 2.659 |
| 105 | 3.587 | 1.813 | 2.460 |
| 210 | 3.519 | 1.738 | 2.457 |

- One device per clamp gives a pad near 11 V, which is the model's linear junction and not
  silicon. A waffle that extracts as one device would fail both rows.
- From 105 to 210 devices the peak moves by under 0.08 V, so the product split sits where the
  instance count has little left to give. The 105-island figure is the one the benches report.
- vdd_peak_v is set late in the run. The rail clamp releases while some HBM charge is left, and
  VDD then drifts up on its decoupling. The figure moves little with the split.

## Open items

- The extracted device count of the 0.2 layout is still to be checked against this table. The
  second review's case S1 (doc/design_review.rst) says that a legal ring splits each island into
  four devices, which would move this table toward the 210 row or beyond.
