# Release 1.3 runs

The figures of the README and the datasheet for Release 1.3 come from the runs below. Extracted
means the six drawn blocks from their Magic extraction (capacitance only), with the bias block,
the coils and the decap from their netlists and every zap path's resistance worked from the
drawing.

| run | command | commit | netlist |
|---|---|---|---|
| I | `bash .ci/run` in a clean clone with CI=true, an empty HOME and a bare environment, which runs `make test`: the tcltests, `make layout`, and `signoff run` on every configuration | 5b4fc98 | extracted, and the model against it |
| J | the block configurations' `signoff run` inside run I | 5b4fc98 | extracted |
| S | `make z1_crossings` and hand edits of the decks it names (record "Z1: power-up of the rail clamp") | 5a0d6a1 and later | extracted |
| T | `tclsh scripts/z3_handoff.tcl -powerup_i2t 2e-6` (record "Z3: hand-offs to the level above") | 684220f, before the merge of the rail clamp | drawn metal, typical values |
| U | `make z3` in its first form and `tclsh scripts/z3_bus_budget.tcl esd_pos_harsh` (record "Z3: bus resistance budget of the positive zap") | 8258819, f8c7bf2 | extracted, Release 1.2's rail clamp |
| V | the power-up benches on Release 1.2's rail clamp (record "Z1: power-up of the rail clamp") | 157d57e with the new benches | extracted |
| W | `signoff sim scripts/recorded_runs.toml powerup_grid --corner tt,slow,fast --at grid=1 --samples 0 -j 3`, the bench of `make powerup` | a87495b | extracted |

Run I ended SIGNOFF OPEN for gimclamp. 40 of its 42 rows passed; the two misses,
clamp_capacitance (the 'tool:' row) and our own esd_rfin_vssrf_pos (5.04 V), stand in
signoff/pending. Every block configuration ended SIGNOFF PASS with no DRC error and an LVS
match. All six planted faults of gimclamp.toml were caught (rail_clamp_trigger,
tank_capacitor_size, half_drain_vias, clamp_n_source_mesh, and bias_mirror_width on model_gain
and on gain), and waffle_drain_row in clamp_n's configuration. It printed 188 tcltests passed
and none failed. `make test` took 2065 s on 8 cores with nothing else running, with 171.8
CPU-minutes of user time; Release 1.2's run took 162.5 CPU-minutes beside a `make` run, so the
two are not strictly comparable.

An earlier CI run on a87495b ended SIGNOFF FAIL: the rail_clamp_trigger fault's esd_pos run at
27 C stopped with "timestep too small" at 0.91 us, so the fault counted as not caught (failure
note "Benches too slow with every block extracted"). esd_pos now runs on KLU, and every figure
of run I equals that earlier run's to the last printed digit.

A third CI run on d1d9782, after the rail clamp's two rppd serpentines became one proc (same
geometry on every layer of the built GDS) and two script blocks became shared procs, exited 0
with SIGNOFF OPEN, every block configuration SIGNOFF PASS, the same 40 of 42 rows and the same
figures as run I, and all six faults caught. `make test` took 2227 s on 8 cores and 185.7
CPU-minutes.

In the fault runs of run I clamp_n_source_mesh read 135.1 K on esd_metal_rise with the path
resistance at 3.85%, and half_drain_vias read 15.83% with the rise at 58.7 K.

CPU time of the benches added in this release, on an idle machine with `-j 1` (record "Z1:
power-up of the rail clamp" and record "Z5: zaps at the harsh edge of the HBM waveform"):
powerup 765 s for three corners, rail_clamp_powerup 544 s, esd_pos_harsh and esd_neg_harsh
about 226 s each, hbm_calibration under 3 s.

## Run I

| figure | tt | slow | fast |
|---|---|---|---|
| gain, worst in band (dB) | 15.52 | 14.01 | 13.91 |
| gain, 30 mismatch samples (dB) | | 13.76 to 14.30 | |
| S11, worst in band (dB) | -12.50 | -13.96 | -10.63 |
| noise figure, worst in band (dB) | 1.63 | 1.50 | 1.91 |
| mu, 10 MHz to 20 GHz | 1.002 | 1.002 | 1.002 |
| least mu over the package cases | 1.002 | 1.002 | 1.002 |
| least mu above 1 GHz over the package cases | 1.017 | 1.034 | 1.005 |
| transient gain at -40 dBm (dB) | 15.70 | 14.84 | 14.41 |
| supply power (mW) | 5.50 | | |
| model gain error (dB) | 0.060 | 0.079 | 0.037 |
| model gain (dB) | 15.77 | 15.00 | 14.42 |
| model IIP3 (dBm) | -8.11 | | |
| clamp capacitance, signoff's netlist (fF) | 283.65 | | |
| clamp capacitance, drawn junction (fF) | 241.02 | | |
| waffle saving (%) | -35.3 | | |
| rail clamp current 10 us after the 1 us ramp (uA) | | | 15.06 |
| power-up, 100 ns from 0.1 and 2 ohm: clamp current in the window (uA) | 0.253 | 0.00077 | 15.07 |
| the same, VDD dip in the window (mV) | 1.5e-7 | 1.4e-8 | 3.6e-6 |
| the same, integral of I squared (A2us) | 6.9e-5 | 1.9e-7 | 0.224 |
| worst zap path rise at 2 kV (K) | 58.7 | | |
| rail path rise at the 2 A2us power-up budget (K) | 92.1 | | |
| largest path resistance error (%) | 0.31 | | |

| zap, tt | 27 C | 85 C |
|---|---|---|
| pad peak, +2 kV (V) | 3.52 | 3.79 |
| pad peak, -2 kV (V) | 1.93 | 2.05 |
| pad peak at the harsh edge, +2 kV and -2 kV (V) | | 4.29, 2.31 |
| M1 gate-source at the harsh edge, +2 kV and -2 kV, both windows (V) | | 2.83, 0.87 |
| harsh network into a short (A, ns) | | 1.480, 2.00 |
| RFIN against VDD, +2 kV and -2 kV (V) | | 1.93, 3.93 |
| VDD against VSS, +2 kV and -2 kV (V) | | 1.87, 1.70 |
| VSSRF against VSS, +2 kV and -2 kV (V) | | 1.51, 1.44 |
| RFIN against VSSRF, +2 kV and -2 kV (V) | | 5.04 (missed), 3.57 |
| M1 gate-source in the VSSRF modes, worst of both windows (V) | | 3.55 |

## Run J

| block | rows | tt | slow | fast |
|---|---|---|---|---|
| rail_clamp | voltage at 1.33 A (V) | 1.049 | 1.124 | 0.988 |
| rail_clamp | power-up grid, clamp current in the window (uA) | 0.254 | 0.00089 | 15.08 |
| rail_clamp | power-up grid, VDD dip in the window (mV) | 8.4e-7 | 2.5e-7 | 2.3e-5 |
| rail_clamp | power-up grid, integral of I squared (A2us) | 0.646 | 0.0086 | 1.110 |
| clamp_n | forward drop at 1.33 A (V) | 1.032 | 1.069 | 0.968 |
| clamp_p | forward drop at 1.33 A (V) | 1.043 | 1.055 | 0.994 |
| vssrf_clamp | forward drop, worst polarity (V) | 1.066 | 1.078 | 1.017 |
| vssrf_clamp | capacitance at 0 V (fF) | 979.3 | | |
| lna_core | transconductance (mS) | 37.1 | 36.8 | 35.1 |
| clamp_n_stripe | capacitance (fF) | 103.5 | 104.0 | 105.1 |
