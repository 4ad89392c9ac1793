# R13: input resonance with Cin in the loop

Cin is 5.5 pF. Lg (8.2 nH, Q 15) and Ls (0.6 nH, Q 10) resonate with Cin in series with the
gate capacitance (Cgs of M1, the 300 fF gate-source MIM and the gate clamps). The pad clamps and
pad wiring shunt the pad, and the match absorbs them.

## Run

Scratch copies of the signoff decks sparam and noise at tt, from build folders of
`signoff sim signoff/gimclamp.toml sparam --corner tt` and `... noise --corner tt`, with the
.ac and .noise sweeps widened to 1.8 to 3.2 GHz. The front end held the waffle pad clamps with
their 0.19 ohm contact resistance. All figures are from the schematic.

## Results

| frequency (GHz) | S11 (dB) | Zin (ohm) | gain less 6 dB (dB) | NF (dB) |
|---|---|---|---|---|
| 2.200 | -8.8 | 38.0 - j31.6 | 12.75 | 1.47 |
| 2.300 | -12.7 | 40.9 - j19.4 | 14.57 | 1.44 |
| 2.400 | -21.1 | 45.4 - j7.1 | 15.73 | 1.42 |
| 2.450 | -33.6 | 48.4 - j1.2 | 15.86 | 1.42 |
| 2.475 | -36.3 | 49.9 + j1.5 | 15.79 | - |
| 2.500 | -27.2 | 51.5 + j4.2 | 15.63 | 1.43 |
| 2.600 | -16.6 | 57.6 + j14.1 | 14.32 | 1.47 |
| 2.700 | -12.5 | 63.0 + j24.3 | 12.41 | 1.54 |

The reactance of the input crosses zero near 2.46 GHz, inside the band, and the deepest S11 is
-36 dB at 2.475 GHz. The noise figure is flat at its least (1.42 dB) from 2.40 to 2.45 GHz.
With Cin of 2 pF the same loop would resonate near 2.8 GHz, which is the case R13 describes.
