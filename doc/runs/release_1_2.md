# Release 1.2 runs

The figures of the README and the datasheet for Release 1.2 come from the runs below. Extracted
means the six drawn blocks from their Magic extraction (capacitance only), with the bias block
and the coils from their netlists and every zap path's resistance worked from the drawing.

| run | command | commit | netlist |
|---|---|---|---|
| I | `bash .ci/run` in a clean clone with CI=true and an empty HOME, which runs `make test`: the tcltests, `make layout`, and `signoff run` on every configuration | COMMIT_I | extracted, and the model against it |
| J | the block configurations' `signoff run` inside run I | COMMIT_I | extracted |
| M | `make JOBS=3` in a fresh clone, beside run I's first minutes | 9942c97 | extracted |

Run I ended SIGNOFF OPEN for gimclamp. SPEC_SUMMARY Every block configuration ended SIGNOFF
PASS with no DRC error and an LVS match. FAULT_SUMMARY It printed TCLTESTS.

## Run I

| figure | tt | slow | fast |
|---|---|---|---|
| gain, worst in band (dB) | 15.52 | 14.01 | 13.91 |
| gain, 30 mismatch samples (dB) | | 13.73 to 14.25 | |
| S11, worst in band (dB) | -12.50 | -13.97 | -10.63 |
| noise figure, worst in band (dB) | 1.63 | 1.50 | 1.91 |
| mu, 10 MHz to 20 GHz | 1.002 | 1.002 | 1.002 |
| least mu over the package cases | 1.002 | 1.002 | 1.002 |
| least mu above 1 GHz over the package cases | 1.017 | 1.034 | 1.005 |
| transient gain at -40 dBm (dB) | 15.70 | 14.84 | 14.41 |
| supply power (mW) | 5.50 | 4.50 | 6.26 |
| model gain error (dB) | MA_TT | MA_SLOW | MA_FAST |
| model gain (dB) | MG_TT | MG_SLOW | MG_FAST |
| model IIP3 (dBm) | MI_TT | | |
| clamp capacitance, signoff's netlist (fF) | 283.65 | | |
| clamp capacitance, drawn junction (fF) | 241.02 | | |
| waffle saving (%) | -35.3 | | |
| rail clamp current 10 us after the ramp (uA) | | | 15.05 |
| rail clamp surge during the ramp (mA) | | | 0.146 |
| worst zap path rise at 2 kV (K) | 58.7 | | |
| largest path resistance error (%) | 0.31 | | |

| zap, tt | 27 C | 85 C |
|---|---|---|
| pad peak, +2 kV (V) | 3.52 | 3.79 |
| pad peak, -2 kV (V) | 1.93 | 2.05 |
| clamp_n drain-source, +2 kV (V) | 3.22 | 3.43 |
| RFIN against VDD, +2 kV and -2 kV (V) | | 1.93, 3.93 |
| VDD against VSS, +2 kV and -2 kV (V) | | 1.87, 1.70 |
| VSSRF against VSS, +2 kV and -2 kV (V) | | 1.51, 1.44 |
| RFIN against VSSRF, +2 kV and -2 kV (V) | | 5.04 (missed), 3.57 |
| M1 gate-source in the VSSRF modes, worst (V) | | 3.55 |

## Run M

`make` built the layout and the model, ran every bench of gimclamp.toml at tt and the sparam
bench at slow with its 30 samples, and printed every table. MAKE_RESULT
