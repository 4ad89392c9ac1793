# R3: positive zap at 27 and 85 C

Under a +2 kV HBM-equivalent zap on the unpowered pad, the current runs through clamp_p forward
into VDD, along the VDD bus to the rail clamp and back on the VSS bus. Every wire in that path
is the kit's Rparasitic, so its resistance rises by about 20% from 27 to 85 C.

## Run

`signoff sim signoff/gimclamp.toml esd_pos --corner tt -j 2 --samples 0` runs benches/esd_pos.sp
at 27 and 85 C (the row esd_positive holds both temperatures). The deck charges 100 pF to 2 kV
and discharges it through 1500 ohm and 8.9 uH (10.0 ns 10-90% rise into a short) for 5 us. No
supply, RF or IREF source is present. The rail clamp is extracted from its drawn cell, and the
other blocks are schematics, with 0.19 ohm of contact resistance in series with each pad clamp.

## Results

| run | temp (C) | vpad_peak_v (V) | vdd_peak_v (V) | vdd_late_peak_v (V) |
|---|---|---|---|---|
| esd_pos, tt | 27 | 3.587 | 1.887 | 0.837 |
| esd_pos, tt | 85 | 3.827 | 2.048 | 0.843 |

The specification's limit is 5.0 V and our design target 4.5 V. At 85 C the pad stays about
0.7 V under the target. The 85 C peak is 0.24 V higher than at 27 C, as the review expected
from the wiring's temperature coefficient.

The pad peak and vdd_peak_v both come at about 20 ns, at the current peak. The rail clamp now
holds until the HBM capacitor is empty, so VDD no longer rises late. vdd_late_peak_v, the
highest VDD from 300 ns on, is 0.84 V against our target of 1.32 V. In Release 0.1 the clamp
released at about 0.5 us and VDD rose to 2.46 V (27 C) on its decoupling. The passives' corners
and the other process corners are in the record of the rail clamp hold (V3).

## Open items

- clamp_n holds the whole pad peak from drain to source with its gate off. The process
  specification gives a BVDSS of 2.0 V minimum for a 0.13 um NMOS, well below 3.8 V. PSP models
  neither punch-through nor snapback, so only silicon can show that this is safe (second review
  case S2, listed in signoff/pending).
