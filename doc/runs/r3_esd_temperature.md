# R3: positive zap at 27 and 85 C

Under a +2 kV HBM-equivalent zap on the unpowered pad, the current runs through clamp_p forward
into VDD, along the VDD bus to the rail clamp and back on the VSS bus. Every wire in that path
is the kit's Rparasitic, so its resistance rises by about 20% from 27 to 85 C.

## Run

`signoff sim signoff/gimclamp.toml esd_pos --corner tt` runs benches/esd_pos.sp at 27 and 85 C
(the row esd_positive holds both temperatures). The deck charges 100 pF to 2 kV and discharges
it through 1500 ohm and 8.9 uH (10.0 ns 10-90% rise into a short). No supply, RF or IREF
source is present. All figures are from the schematic, with the 105-island clamps, the rail
clamp of spice/gimclamp_rail_clamp.spice and the LNA of spice/gimclamp_lna.spice as they stood
at the time of the run.

## Results

| run | temp (C) | vpad_peak_v (V) | vdd_peak_v (V) |
|---|---|---|---|
| esd_pos, tt | 27 | 3.359 | 1.889 |
| esd_pos, tt | 85 | 3.553 | 2.050 |
| scratch copy of the same decks, 0.19 ohm contact resistance per clamp | 27 | 3.587 | 1.889 |
| scratch copy of the same decks, 0.19 ohm contact resistance per clamp | 85 | 3.827 | 2.048 |

The specification's limit is 5.0 V and our design target 4.5 V. At 85 C the pad stays about
0.7 V under the target with the contact resistance added. The 85 C peak is 0.2 to 0.25 V higher
than at 27 C, as the review expected from the wiring coefficient.

## Open items

- The contact resistance is not yet in spice/gimclamp_front_end.spice. The last two rows come
  from the signoff decks with two lines added in a scratch folder, and signoff must confirm
  them once the front end carries it.
- clamp_n holds the whole pad peak from drain to source with its gate off. The process
  specification gives BVDSS of 2.0 V minimum for a 0.13 um NMOS, well below 3.6 V. PSP models
  neither punch-through nor snapback, so only silicon can show that this is safe.
