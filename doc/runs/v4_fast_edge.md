# V4: HBM stress with a 2 ns edge

The ESD decks model the tester as 100 pF charged to 2 kV, 1500 ohm and a series inductance,
which is 8.9 uH for the specified 10 ns rise. That inductance holds the current peak near
1.21 A. With 2 uH the edge is about 2 ns and the peak reaches the 1.33 A of the budget. The
specification's rows stay on the 10 ns source, and this run records the fast edge.

## Runs

`signoff sim signoff/gimclamp.toml esd_pos --corner tt --at temp=27,85 --at hbm_inductance=2u`
and the same for esd_neg. The pad clamps are the extracted layouts (the main configuration
lists their GDS), and the rail clamp, LNA and bias are schematic. The 10 ns rows are the same
command without the inductance setting.

## Results

| run | temp (C) | edge | vpad_peak_v (V) | vgs_m1_peak_v (V) | vdd_peak_v (V) |
|---|---|---|---|---|---|
| esd_pos | 27 | 10 ns | 3.409 | 2.178 | 2.441 |
| esd_pos | 27 | 2 ns | 3.519 | 2.451 | 2.480 |
| esd_pos | 85 | 10 ns | 3.620 | 2.303 | 2.366 |
| esd_pos | 85 | 2 ns | 3.748 | 2.592 | 2.404 |
| esd_neg | 27 | 10 ns | 1.622 | 1.023 | |
| esd_neg | 27 | 2 ns | 1.664 | 1.073 | |
| esd_neg | 85 | 10 ns | 1.683 | 0.973 | |
| esd_neg | 85 | 2 ns | 1.734 | 1.012 | |

- The fast edge raises the positive pad peak by 0.13 V at 85 C and the negative one by
  0.05 V. Every case stays under the 5.0 V limit and under our 4.5 V design target.
- M1's gate sees at most 2.59 V, against our own target of 4.0 V.
