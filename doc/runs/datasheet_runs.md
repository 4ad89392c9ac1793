# Datasheet runs of Release 1.0

These runs made every figure and plot of the datasheet. All are on the extracted core: the five
drawn blocks (clamp_n, clamp_p, clamp_n_stripe, rail_clamp, lna_core) from the GDS of
`make layout` through signoff's extraction, with gimclamp_bias and gimclamp_coil from their
netlists. signoff's tables word these runs as "met on the schematic" for that reason. No run
used `--schematic`, and no model was simulated.

## Runs

| run | command | corners |
|---|---|---|
| A | `signoff sim signoff/gimclamp.toml sparam noise -j 2 --samples 0` | tt, slow, fast |
| B | `signoff sim signoff/gimclamp.toml tran -j 2 --samples 0` | tt, slow, fast |
| C | `signoff sim signoff/gimclamp.toml esd_pos esd_neg --corner tt --at temp=27 -j 2 --samples 0`, and the same with `--at temp=85` | tt at 27 and 85 C |
| D | `signoff sim signoff/gimclamp.toml clampcap ramp -j 1 --samples 0` | clampcap at tt, ramp at fast |
| E | `signoff sim signoff/gimclamp.toml sparam --corner slow --samples 30 -j 2` | slow, 30 fixed-seed samples |
| F | `signoff sim signoff/gimclamp_clamp_n.toml clamp_n_forward -j 2`, the same for clamp_p (from scripts/plot_iv.tcl) | tt, slow, fast |
| G | `signoff run signoff/gimclamp_BLOCK.toml -j 1` for clamp_n, clamp_p, clamp_n_stripe, rail_clamp and lna_core | tt, slow, fast |

The tran deck is on the KLU solver, and its run at tt ended in about 3 minutes. Each ESD
temperature took 8 to 10 minutes with both decks running side by side.

## Figures

| bench | figure | tt | slow | fast | run |
|---|---|---|---|---|---|
| sparam | gain_db (dB) | 16.394 | 14.723 | 15.633 | A |
| sparam | s11_db (dB) | -15.248 | -13.532 | -12.088 | A |
| sparam | mu_min | 1.002 | 1.002 | 1.002 | A |
| sparam | mu_rf_min | 1.0028 | 1.003 | 1.0027 | A |
| sparam | op_m1_id_ma (mA) | 4.3953 | 4.3022 | 4.7325 | A |
| sparam | op_cascode_gate_v (V) | 1.1978 | 0.99784 | 1.3176 | A |
| sparam | op_mirror_ratio | 47.08 | 46.516 | 50.231 | A |
| noise | nf_db (dB) | 1.4862 | 1.3429 | 1.7438 | A |
| tran | gain_db (dB) | 16.682 | 15.498 | 16.146 | B |
| tran | power_mw (mW) | 5.341 | 4.3774 | 6.316 | B |
| tran | i_peak_ma (mA) | 0.025748 | 0.032081 | 0.059828 | B |
| clampcap | c_pad_ff (fF) | 292.14 | | | D |
| clampcap | c_clamp_n_ff, c_clamp_n_stripe_ff (fF) | 165.11, 135.23 | | | D |
| clampcap | waffle_saving_pct (%) | -22.099 | | | D |
| ramp | i_clamp_ua (uA) | | | 7.6354 | D |
| ramp | i_surge_ma (mA) | | | 0.059938 | D |
| clamp_n_forward | vf_v (V) | 1.0214 | 1.0575 | 0.95915 | F, G |
| clamp_p_forward | vf_v (V) | 1.042 | 1.055 | 0.99362 | F, G |
| stripe_cap | c_stripe_ff (fF) | 135.226 | 135.883 | 137.654 | G |
| rail_clamp_zap | v_clamp_v (V) | 1.3821 | 1.4880 | 1.3180 | G |
| gm | gm_ms (mS) | 37.103 | 36.750 | 35.080 | G |

Run E at slow, 30 fixed-seed mismatch samples: gain_db 14.611 to 14.860 dB (least in sample 23),
op_m1_id_ma 4.1004 to 4.6048 mA (sigma 0.133 mA).

| bench | figure | 27 C | 85 C | run |
|---|---|---|---|---|
| esd_pos | vpad_peak_v (V) | 3.4483 | 3.6643 | C |
| esd_pos | vgs_m1_peak_v (V) | 2.2908 | 2.4217 | C |
| esd_pos | vdd_peak_v (V) | 1.9283 | 2.0951 | C |
| esd_pos | vdd_late_peak_v (V) | 0.83768 | 0.84219 | C |
| esd_neg | vpad_peak_v (V) | 1.6215 | 1.683 | C |
| esd_neg | vgs_m1_peak_v (V) | 1.021 | 0.96925 | C |
| esd_neg | vdd_peak_v (V) | 0.022189 | 0.023625 | C |

Every configuration of run G ended in SIGNOFF PASS, with zero DRC errors, an LVS match and its
own row met at every corner. The areas were 603.3 um2 (clamp_n), 275.86 um2 (clamp_p),
269.36 um2 (clamp_n_stripe), 33988 um2 (rail_clamp) and 326.87 um2 (lna_core). The planted
layout fault waffle_drain_row was caught by LVS in the clamp_n run.

## Plots

`make plots` (scripts/plots.sh) repeats runs A and F and the 85 C half of run C, and draws
doc/plots from them with gnuplot. The zap waveforms come from copies of the two decks that
signoff wrote at 85 C, each with a .control block that runs the deck's .tran and writes v(rfin)
and v(vdd). The copies drop the decks' measures on par() expressions, which ngspice cannot find
when the .tran runs from .control, and scripts/plot_esd.tcl checks that each copy's pad peak
matches signoff's to 10 mV. The forward I-V curves come from copies of the clamp decks with a
wrdata line after their DC sweep, checked against signoff's vf_v to 5 mV.

No model bench had run when these runs were made, so this record's clamp_iv.png had no model
curve. The model's figures of later releases come from the model bench in the runs that those
releases record ("Release 1.1 runs" and after).
