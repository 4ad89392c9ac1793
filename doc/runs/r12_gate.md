# R12: M1 gate-source voltage under a zap

The pad reaches M1's gate through Cin (5.5 pF) and Lg. Small MOS clamps at the gate, after Lg,
hold it (spice/gimclamp_lna.spice). The ESD benches print vgs_m1_peak_v, the largest magnitude
of v(xdut.xlna.gate) - v(xdut.xlna.source) over the 1.5 us run, against our own target of 4.0 V.
The kit gives no pulsed oxide limit.

## Run

`signoff sim signoff/gimclamp.toml esd_pos --corner tt` and the same for esd_neg, each at 27 and
85 C. All figures are from the schematic of the whole front end.

## Results

| run | temp (C) | vgs_m1_peak_v (V) | vpad_peak_v (V) |
|---|---|---|---|
| esd_pos, tt | 27 | 2.226 | 3.587 |
| esd_pos, tt | 85 | 2.359 | 3.827 |
| esd_neg, tt | 27 | 1.023 | 1.813 |
| esd_neg, tt | 85 | 0.986 | 1.933 |

Every case is well under 4.0 V.
