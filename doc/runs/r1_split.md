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

The front end held no contact resistance in series with the clamps when this ran (see below).

## Results

| devices per clamp | vpad_peak_v, +2 kV (V) | vpad_peak_v, -2 kV (V) | vdd_peak_v, +2 kV (V) |
|---|---|---|---|
| 1 | 10.781 | 11.597 | 1.906 |
| 10 | 4.745 | 3.078 | 1.902 |
| 105 | 3.359 | 1.583 | 1.888 |
| 210 | 3.291 | 1.509 | 1.889 |

- One device per clamp gives a pad near 11 V, which is the model's linear junction and not
  silicon. A waffle that extracts as one device would fail both rows.
- From 105 to 210 devices the peak moves by under 0.08 V, so the product split sits where the
  instance count has little left to give. The 105-island figure is the one the benches report.
- VDD hardly moves with the split, because the rail clamp and the VDD bus set it.

## Open items

- Contact and spreading resistance (about 20 ohm an island, 0.19 ohm a clamp) is not yet in the
  front end. A scratch copy of the signoff decks with 0.19 ohm in series with each clamp gave
  3.587 V (+2 kV) and 1.813 V (-2 kV) at 27 C for 105 islands. The table must be run again
  when the front end carries it.
- The extracted device count of the 0.2 layout is still to be checked against this table.
