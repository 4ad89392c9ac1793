# Crossings of supply, temperature and passives

The three corners move process, supply, temperature and passives together. We ran the benches
once more at the crossings that the specification's ranges allow, so that no block stops
working between corners.

## Runs

`tclsh scripts/crossings.tcl` runs each bench with `signoff sim` at slow process and -20 C on
the high supply, and at fast process and 85 C on the low supply. It then takes the deck of a
`signoff sim` run at a corner again with the kit's resistor and capacitor sections swapped to
the other extreme (fast transistors with wcs passives, slow transistors with bcs passives, and
for clampcap tt transistors with bcs and wcs passives), and runs it in ngspice with the same
start-up file and post script.

## Release 0.2, extracted core

`tclsh scripts/crossings.tcl -benches "sparam noise clampcap ramp"`, then `-benches tran`,
`-benches esd_pos` and `-benches esd_neg`, with the five drawn blocks from their extraction and
bias and coils from their netlists. The tran runs are on the deck with KLU, and esd_pos on its
1 Gohm node shunt.

| bench | crossing | figures |
|---|---|---|
| sparam | ss, 1.32 V, -20 C | gain_db 15.31, s11_db -14.9, mu_min 1.002, mu_rf_min 1.003, M1 4.34 mA, mirror ratio 46.8 |
| sparam | ff, 1.0 V, 85 C | gain_db 15.16, s11_db -11.7, mu_min 1.002, mu_rf_min 1.003, M1 4.44 mA, M1 vds 0.419 V |
| sparam | ff, 1.32 V, 85 C, wcs passives | gain_db 14.69, s11_db -13.9, mu_min 1.002, mirror ratio 50.2, unit M2 vds 0.049 V |
| sparam | ss, 1.0 V, -20 C, bcs passives | gain_db 15.43, s11_db -12.9, mu_min 1.002, M1 vds 0.284 V |
| noise | ss, 1.32 V, -20 C | nf_db 1.29 |
| noise | ff, 1.0 V, 85 C | nf_db 1.78 |
| noise | ff, 1.32 V, 85 C, wcs passives | nf_db 1.83 |
| noise | ss, 1.0 V, -20 C, bcs passives | nf_db 1.27 |
| clampcap | ss, 1.32 V, -20 C | c_pad_ff 295.6, waffle_saving_pct -22.7 |
| clampcap | ff, 1.0 V, 85 C | c_pad_ff 294.3, waffle_saving_pct -21.8 |
| clampcap | tt, bcs / wcs passives | c_pad_ff 291.1 / 293.1 |
| ramp | ss, 1.32 V, -20 C | i_clamp_ua 0.001, i_surge_ma 0.009 |
| ramp | ff, 1.0 V, 85 C | i_clamp_ua 6.26, i_surge_ma 0.048 |
| ramp | ff, 1.32 V, 85 C, wcs passives | i_clamp_ua 7.64, i_surge_ma 0.081 |
| ramp | ss, 1.0 V, -20 C, bcs passives | i_clamp_ua 0.0004, i_surge_ma 0.007 |
| tran | ss, 1.32 V, -20 C | gain_db 16.09, power_mw 5.80, i_peak_ma 0.032 |
| tran | ff, 1.0 V, 85 C | gain_db 15.65, power_mw 4.51, i_peak_ma 0.048 |
| tran | ff, 1.32 V, 85 C, wcs passives | gain_db 15.48, power_mw 6.32, i_peak_ma 0.081 |
| tran | ss, 1.0 V, -20 C, bcs passives | gain_db 15.96, power_mw 4.38, i_peak_ma 0.039 |
| esd_pos | ss, -20 C | vpad_peak_v 3.39, vgs_m1_peak_v 2.38, vdd_peak_v 1.93, vdd_late_peak_v 0.89 |
| esd_pos | ff, 85 C | vpad_peak_v 3.55, vgs_m1_peak_v 2.23, vdd_peak_v 1.98, vdd_late_peak_v 0.79 |
| esd_pos | tt, 27 C, bcs / wcs passives | vpad_peak_v 3.44 / 3.46, vgs_m1_peak_v 2.24 / 2.33, vdd_late_peak_v 0.84 / 0.84 |
| esd_neg | ss, -20 C | vpad_peak_v 1.56, vgs_m1_peak_v 1.08 |
| esd_neg | ff, 85 C | vpad_peak_v 1.68, vgs_m1_peak_v 0.95 |
| esd_neg | tt, 27 C, bcs / wcs passives | vpad_peak_v 1.62 / 1.62, vgs_m1_peak_v 1.01 / 1.03 |

Every row holds at these crossings but clamp_capacitance, which misses on the extracted
netlist here as at tt (the V5 record). vdd_late_peak_v stays under our target of 1.32 V at
every crossing, and the rail clamp's power-up surge, 165 mA with wcs passives in Release 0.1,
is now under 0.1 mA. The mirror unit's M2 sits in triode with fast
transistors and wcs passives, as listed in signoff/pending.

## Release 0.1, schematic

### Supply and temperature

| bench | crossing | figures |
|---|---|---|
| sparam | ss, 1.32 V, -20 C | gain_db 15.08, s11_db -22.2, mu_min 1.002, M1 4.34 mA |
| sparam | ff, 1.0 V, 85 C | gain_db 14.10, s11_db -14.5, mu_min 1.002, M1 4.44 mA, vds 0.419 V, vdsat 0.240 V |
| noise | ss, 1.32 V, -20 C | nf_db 1.22 |
| noise | ff, 1.0 V, 85 C | nf_db 1.73 |
| tran | ss, 1.32 V, -20 C | gain_db 15.68, power_mw 5.80, i_peak_ma 17.9 |
| tran | ff, 1.0 V, 85 C | gain_db 14.62, power_mw 4.51, i_peak_ma 25.5 |
| clampcap | ss, 1.32 V, -20 C | c_pad_ff 199.8, waffle_saving_pct -14.2 |
| clampcap | ff, 1.0 V, 85 C | c_pad_ff 205.0, waffle_saving_pct -13.8 |
| esd_pos | ss, -20 C | vpad_peak_v 3.50, vgs_m1_peak_v 2.31, vdd_peak_v 2.27 |
| esd_pos | ff, 85 C | vpad_peak_v 3.73, vgs_m1_peak_v 2.18, vdd_peak_v 2.59 |
| esd_neg | ss, -20 C | vpad_peak_v 1.71, vgs_m1_peak_v 1.08 |
| esd_neg | ff, 85 C | vpad_peak_v 1.93, vgs_m1_peak_v 0.96 |
| ramp | ss, 1.32 V, -20 C | i_clamp_ua 0.001, i_surge_ma 18.0 |
| ramp | ff, 1.0 V, 85 C | i_clamp_ua 6.20, i_surge_ma 25.5 |

### Passives against transistors

| bench | crossing | figures |
|---|---|---|
| sparam | ff, 1.32 V, 85 C, wcs passives | gain_db 14.43, s11_db -19.8 |
| sparam | ss, 1.0 V, -20 C, bcs passives | gain_db 14.40, s11_db -14.2 |
| noise | ff, 1.32 V, 85 C, wcs passives | nf_db 1.71 |
| noise | ss, 1.0 V, -20 C, bcs passives | nf_db 1.25 |
| tran | ff, 1.32 V, 85 C, wcs passives | gain_db 15.06, power_mw 6.32, i_peak_ma 165 |
| tran | ss, 1.0 V, -20 C, bcs passives | gain_db 14.97, power_mw 4.38, i_peak_ma 0.01 |
| clampcap | tt, bcs / wcs passives | c_pad_ff 199.7 / 201.7 |
| esd_pos | tt, 27 C, bcs / wcs passives | vpad_peak_v 3.59 / 3.59, vdd_peak_v 2.96 / 2.08 |
| esd_neg | tt, 27 C, bcs / wcs passives | vpad_peak_v 1.81 / 1.81 |
| ramp | ff, 1.32 V, 85 C, wcs passives | i_clamp_ua 7.56, i_surge_ma 165 |
| ramp | ss, 1.0 V, -20 C, bcs passives | i_clamp_ua 0.0004, i_surge_ma 0.01 |

Every row of the specification holds at each crossing, so no row was added. Two figures move
far and are held to no row:

- The power-up surge of the rail clamp reaches 165 mA with fast transistors and wcs passives,
  because the longer trigger time constant keeps the wide NMOS on for the whole 1 us ramp. It
  settles to 7.6 uA as at the fast corner.
- With bcs passives the trigger releases earlier in a positive zap, and VDD then rises to
  about 3.0 V on its decoupling while the HBM capacitor still holds charge. The pad peak comes
  before that and does not move.
