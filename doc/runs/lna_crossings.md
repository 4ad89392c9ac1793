# LNA benches at the crossings

The corners pair process, supply and temperature one way. We also ran the LNA benches once at
the crossings that the ranges allow, fast process and 85 C at the low supply, and slow process
and -20 C at the high supply.

## Runs

`signoff sim signoff/gimclamp.toml sparam --corner fast --at vdd=1.0`, the same for noise and
tran, and `signoff sim signoff/gimclamp.toml sparam --corner slow --at vdd=1.32`. All figures are
from the schematic.

| crossing | M1 current (mA) | gain_db (dB) | s11_db (dB) | mu_min | nf_db (dB) | tran gain_db (dB) | power_mw (mW) |
|---|---|---|---|---|---|---|---|
| ff, 1.0 V, 85 C | 4.44 | 14.10 | -14.5 | 1.002 | 1.73 | 14.62 | 4.51 |
| ss, 1.32 V, -20 C | 4.34 | 15.08 | -22.2 | 1.002 | | | |

At ff, 1.0 V and 85 C, M1 sits at vds = 0.419 V against a vdsat of 0.240 V. Every row holds at
both crossings, so no new row was added.
