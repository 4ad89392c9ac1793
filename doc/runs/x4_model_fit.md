# X4 and X9: the model's fit, its zap paths and a fault that moves it

## Zap path resistances

The model's pad wiring and each pad clamp's drain and source paths are now read from the
pad subcircuit itself. The clamp deck (model/clamps.sp) drives the forward I-V through
gimclamp_pad, and the bench takes each path's resistance from its drops over the sweep from
10 mA to 1.33 A by a least-squares line through zero, which fails if a drop strays 1% from
it. The values carry the kit's corner and temperature factors, so the model's own wire
factor is gone. clamp_p has gained its source path to VDD, which the model lacked. The pad's
10 fF wire load is read with clamp_n's admittance, as both lie from the pad to VSS.

| path | pad subcircuit | model, tt (ohm) |
|---|---|---|
| pad wiring (xrpad) | 0.25 | 0.25 |
| clamp_p drain (xrdrain_p) | 0.273 | 0.273 |
| clamp_p source (xrsource_p) | 0.123 | 0.123 |
| clamp_n drain (xrdrain_n) | 0.358 | 0.358 |
| clamp_n source (xrsource_n) | 0.141 | 0.141 |

The model's pad peak under +2 kV at tt, 27 C moved from 3.15 V to 3.49 V, against 3.50 V on
the extracted core in the Release 1.1 runs record (esd_pos was not rerun here). Under -2 kV
it reads 1.93 V, against 1.93 V in the same record. The zap card leaves out the core's
nonlinear terms, which are fitted for small signals round the bias.

## Model bench at the corners

`signoff sim signoff/gimclamp.toml model --corner tt,slow,fast --samples 0 -j 1`, with one
other ngspice run of ours beside it on the machine.

| figure | tt | slow | fast |
|---|---|---|---|
| gain_model_db (dB) | 16.345 | 15.317 | 15.781 |
| gain_transistor_db (dB) | 16.344 | 15.276 | 15.807 |
| gain_error_db (dB) | 0.001 | 0.041 | 0.026 |
| s11_model_db, s11_transistor_db (dB) | -13.995, -14.138 | -17.116, -17.329 | -10.337, -10.402 |
| nf_model_db (dB) | 1.49 | 1.37 | 1.71 |
| core_g2 (A/V^2) | 0.0866 | 0.0682 | 0.0814 |
| core_g3 (A/V^3) | -0.0012 | -0.146 | 0.0108 |
| iip3_dbm, replica (dBm) | -8.08 | -7.66 | left out |
| iip3_linear_load_dbm (dBm) | -5.33 | -5.79 | left out |
| iip3_level_difference_db (dB) | 0.15 | 0.46 | 0.51 |
| vpad_positive_v, vpad_negative_v (V) | 3.49, 1.93 | 3.34, 1.82 | 3.68, 2.05 |
| bench time (s) | 113 | 113 | 135 |

The bench time runs from the first deck to the last figure, on one thread. Signoff's own
setup adds about 10 s a corner.

The bench leaves out both IIP3 figures where -50 and -40 dBm tones give IIP3 figures more than
0.5 dB apart, since the products are then not third order, and prints the difference. At fast
they differ by 0.51 dB. The stretch row model_iip3 is held at tt alone.

## A fault that moves the model

The bias block feeds the core in the model's own block run (model/core.sp), so a slip there
moves the model as it moves the transistors. The planted fault bias_mirror_width types the
mirror unit M1 of the bias block 25 um wide in place of 2.5 um (the line
`xm1u mid IREF VSS VSS sg13_lv_nmos w=2.5u l=0.13u ng=1`). The mirror then runs at 1:2.9 at
tt (1:2.1 to 1:4.1 over the corners) and the core draws 0.27 mA in place of 4.5 mA.
Our own row model_gain holds the model's gain at 2.44 GHz to at least 10 dB at every corner.
The fault stands twice in signoff/gimclamp.toml, once against model_gain and once against
gain, and tank_capacitor_size stays against model_agreement.

We ran both benches at the corners in a scratch copy of the project with the patch applied:
`signoff sim signoff/gimclamp.toml model --corner tt,slow,fast --samples 0 -j 1` and the same
for sparam with `-j 2`. The clean model figures are those of the table above.

| figure | limit | clean, worst corner | faulted, tt | faulted, slow | faulted, fast |
|---|---|---|---|---|---|
| model.gain_model_db (dB), row model_gain | at least 10 | 15.317 | 2.890 | 0.246 | 3.939 |
| model.gain_transistor_db (dB) | | 15.276 | 2.870 | 0.212 | 3.965 |
| model.gain_error_db (dB), row model_agreement | at most 0.5 | 0.041 | 0.020 | 0.033 | 0.026 |
| sparam.gain_db (dB), row gain | at least 10 | | 2.691 | -0.727 | 3.302 |

The model follows the slip within 0.04 dB, so model_agreement still passes, and model_gain and
gain both fail at every corner. The faulted sparam runs took 68 s for the three corners. The
clean sparam gain was not rerun here.

With the slip the model's own zap figures are not credible (vpad_negative_v 9.5 V at tt,
vpad_positive_v 3.3 kV at slow), while ngspice reported no failure. No row reads them, and
we have not traced the cause.
