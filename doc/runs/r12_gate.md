# R12: M1 gate-source voltage under a zap

The pad reaches M1's gate through Cin (5.5 pF) and Lg. Small MOS clamps at the gate, after Lg,
hold it (spice/gimclamp_lna.spice). The ESD benches print vgs_m1_peak_v, the largest magnitude
of v(xdut.xlna.gate) - v(xdut.xlna.source) over the 600 ns run, against our own target of 4.0 V.
The kit gives no pulsed oxide limit.

## Run

`signoff sim signoff/gimclamp.toml esd_pos --corner tt` and the same for esd_neg, each at 27 and
85 C. All figures are from the schematic, with the LNA as it stood at the time of the run.

## Results

| run | temp (C) | vgs_m1_peak_v (V) | vpad_peak_v (V) |
|---|---|---|---|
| esd_pos, tt | 27 | 2.162 | 3.359 |
| esd_pos, tt | 85 | 2.281 | 3.553 |
| esd_neg, tt | 27 | 1.021 | 1.583 |
| esd_neg, tt | 85 | 0.984 | 1.657 |

With 0.19 ohm of contact resistance in series with each clamp (scratch copy of the same decks),
the positive zap gives 2.226 V at 27 C and 2.359 V at 85 C, and the negative one 1.023 V and
0.986 V. Every case is well under 4.0 V.

In the negative zap the peak comes about 0.2 ns after the start, before the gate clamps conduct,
when the first edge of the HBM current couples through Cin.
