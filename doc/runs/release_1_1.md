# Release 1.1 runs

The figures of the README and the datasheet for Release 1.1 come from the runs below, on commit
c465b36 after `make layout`. Extracted means the five drawn blocks from their Magic extraction
(capacitance only), with the bias block and the coils from their netlists and every zap path's
resistance worked from the drawing.

| run | command | netlist |
|---|---|---|
| I | `signoff run signoff/gimclamp.toml -j 5` | extracted, and the model against it |
| J | `signoff run signoff/gimclamp_NAME.toml -j 1` for clamp_n, clamp_p, clamp_n_stripe, rail_clamp and lna_core | extracted |
| K | `make x2` | extracted, high-end path values |
| L | `make x8` | extracted |

Run I ended SIGNOFF OPEN: 21 of 22 rows passed, the only miss being clamp_capacitance, which
stands in signoff/pending as a 'tool:' row, and the three planted faults were caught. Its spec
part took 670 s and its faults 510 s on 5 cores. Each run J ended SIGNOFF PASS with no DRC
error and an LVS match.

## Run I

| figure | tt | slow | fast |
|---|---|---|---|
| gain, worst in band (dB) | 16.37 | 14.71 | 15.62 |
| gain, 30 mismatch samples (dB) | | 14.40 to 14.96 | |
| S11, worst in band (dB) | -15.16 | -13.32 | -12.38 |
| noise figure, worst in band (dB) | 1.48 | 1.34 | 1.73 |
| mu, 10 MHz to 20 GHz | 1.002 | 1.002 | 1.002 |
| transient gain at -40 dBm (dB) | 16.66 | 15.48 | 16.13 |
| supply power (mW) | 5.34 | 4.38 | 6.32 |
| model gain error (dB) | 0.041 | 0.062 | 0.017 |
| model IIP3 (dBm) | -10.32 | -9.35 | -8.13 |
| clamp capacitance, signoff's netlist (fF) | 283.65 | | |
| clamp capacitance, drawn junction (fF) | 241.02 | | |
| waffle saving (%) | -35.3, -14.1 with the drawn junction | | |
| rail clamp current 10 us after the ramp (uA) | | | 15.05 |
| rail clamp surge during the ramp (mA) | | | 0.146 |
| worst zap path rise at 2 kV (K) | 58.7 | | |
| largest path resistance error (%) | 0.31 | | |

Zap benches at tt. The stressed pin is RFIN against its return in the first four rows.

| bench | temp (C) | stressed pin (V) | M1 gate-source (V) | clamp_n (V) | clamp_p (V) | VDD from 300 ns (V) |
|---|---|---|---|---|---|---|
| esd_pos, RFIN +2 kV against VSS | 27 | 3.500 | 2.153 | 3.199 | 1.039 | 0.747 |
| esd_pos | 85 | 3.755 | 2.278 | 3.392 | 0.990 | 0.745 |
| esd_neg, RFIN -2 kV against VSS | 27 | 1.932 | 1.037 | 1.028 | 1.625 | 0.044 |
| esd_neg | 85 | 2.054 | 0.978 | 0.965 | 1.685 | 0.039 |
| esd_rfin_vdd_pos, RFIN +2 kV against VDD | 85 | 1.929 | 1.004 | 1.545 | 0.990 | |
| esd_rfin_vdd_neg, RFIN -2 kV against VDD | 85 | 3.926 | 0.977 | 0.965 | 3.563 | |
| esd_vdd_vss_pos, VDD +2 kV against VSS | 85 | 1.875 | 0.229 | 0.255 | 1.690 | |
| esd_vdd_vss_neg, VDD -2 kV against VSS | 85 | 1.695 | 0.823 | 0.816 | 0.853 | |

esd_metal, from the built GDS:

| block | worst segment at 2 kV | rise at 2 kV (K) | rise at 4 kV (K) | factor over the DC limit |
|---|---|---|---|---|
| clamp_n | Metal1 source lines | 58.7 | 318.2 | 81.2 |
| clamp_p | Metal1 source lines | 54.5 | 289.4 | 78.5 |
| rail_clamp | Metal1 finger columns | 5.4 | 22.1 | 18.5 |

## Run J

| block | area (um2) | own row | tt | slow | fast |
|---|---|---|---|---|---|
| clamp_n | 607.1 | forward drop at 1.33 A (V) | 1.032 | 1.069 | 0.968 |
| clamp_p | 582.6 | forward drop at 1.33 A (V) | 1.043 | 1.055 | 0.994 |
| clamp_n_stripe | 186.1 | capacitance alone (fF) | 103.5 | 104.0 | 105.1 |
| rail_clamp | 33988 | voltage at 1.33 A (V) | 1.049 | 1.124 | 0.988 |
| lna_core | 326.9 | transconductance at 4.8 mA (mS) | 37.10 | 36.75 | 35.08 |

The planted fault waffle_drain_row was caught by LVS of clamp_n.
