# R3: positive zap at 27 and 85 C

Under a +2 kV HBM-equivalent zap on the unpowered pad, the current runs through clamp_p forward
into VDD, along the VDD bus to the rail clamp and back on the VSS bus. Every wire in that path
is the kit's Rparasitic, so its resistance rises by about 20% from 27 to 85 C.

## Run

`signoff sim signoff/gimclamp.toml esd_pos --corner tt` runs benches/esd_pos.sp at 27 and 85 C
(the row esd_positive holds both temperatures). The deck charges 100 pF to 2 kV and discharges
it through 1500 ohm and 8.9 uH (10.0 ns 10-90% rise into a short) for 1.5 us. No supply, RF or
IREF source is present. All figures are from the schematic of the whole front end, with
0.19 ohm of contact resistance in series with each pad clamp.

## Results

| run | temp (C) | vpad_peak_v (V) | vdd_peak_v (V) |
|---|---|---|---|
| esd_pos, tt | 27 | 3.587 | 2.460 |
| esd_pos, tt | 85 | 3.827 | 2.386 |

The specification's limit is 5.0 V and our design target 4.5 V. At 85 C the pad stays about
0.7 V under the target. The 85 C peak is 0.24 V higher than at 27 C, as the review expected
from the wiring's temperature coefficient.

The pad peak comes in the first tens of nanoseconds. vdd_peak_v comes later: the rail clamp
releases about 0.5 us after the zap while some HBM charge is left, and VDD then rises on its
decoupling to about 2.4 V. That is above the card's 1.6 V for the thin-oxide devices on VDD,
with the chip unpowered. It is printed and held to no row.

## Open items

- clamp_n holds the whole pad peak from drain to source with its gate off. The process
  specification gives a BVDSS of 2.0 V minimum for a 0.13 um NMOS, well below 3.8 V. PSP models
  neither punch-through nor snapback, so only silicon can show that this is safe (second review
  case S2, listed in signoff/pending).
