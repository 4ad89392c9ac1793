# Release 1.2 runs

The figures of the README and the datasheet for Release 1.2 come from the runs below. Extracted
means the six drawn blocks from their Magic extraction (capacitance only), with the bias block
and the coils from their netlists and every zap path's resistance worked from the drawing.

| run | command | commit | netlist |
|---|---|---|---|
| I | `bash .ci/run` in a clean clone with CI=true and an empty HOME, which runs `make test`: the tcltests, `make layout`, and `signoff run` on every configuration | d887cc4 | extracted, and the model against it |
| J | the block configurations' `signoff run` inside run I | d887cc4 | extracted |
| M | `make JOBS=3` in a fresh clone, while run I ran | 9942c97 | extracted |

Run I ended SIGNOFF OPEN for gimclamp. 30 of its 32 rows passed; the two misses, clamp_capacitance (the 'tool:' row) and our own esd_rfin_vssrf_pos, stand in signoff/pending. Every block configuration ended SIGNOFF
PASS with no DRC error and an LVS match. All five planted faults of gimclamp.toml were caught (rail_clamp_trigger, tank_capacitor_size, half_drain_vias and bias_mirror_width on model_gain and on gain), and waffle_drain_row in clamp_n's configuration. It printed 149 tcltests passed and none failed. `make test` took 2420 s on 8 cores beside run M, with 162.5 CPU-minutes of user time.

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
| model gain error (dB) | 0.060 | 0.079 | 0.037 |
| model gain (dB) | 15.77 | 15.00 | 14.42 |
| model IIP3 (dBm) | -8.11 | | |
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
bench at slow with its 30 samples, and printed every table. It ran 20 runs (19 benches at tt and the mismatch run), every one of which produced its table, and exited 0 after 4509 s with JOBS=3 while run I shared the 8 cores. No bench failed to run. Its rows read as in run I at tt, with clamp_capacitance, esd_rfin_vssrf_pos and the stretch rows waffle_saving and package_mu_rf_min printed as missed.
