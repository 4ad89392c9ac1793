# X4: distortion of the model and of the transistors

The model's core now carries the whole of the core's nonlinearity that a two-tone test at
-40 dBm exercises. The channel current is a polynomial in the gate-source voltage v and the
drain-source voltage u to fourth order, fitted to a sweep of both round the bias (40 mV and
0.2 V each side). The drain and gate charges are polynomials to third order, fitted to the
slopes that the core's admittance at 2.44 GHz gives on a grid of three gate and three drain
voltages. All three return through the source, so their second-order products pass Ls and
feed the gate-source voltage as in the transistors. The failure note "Model IIP3 15 dB above
the transistors with the LNA alone" gives the steps that led here.

The transistor runs of this record (two tones and P1dB) and the model figures beside them were
made on the design of commit 6f68a3f, before the LNA was retuned for the package (coils whose
loss follows frequency, the VSSRF clamp, the ground damping, Ls 0.3 nH and Lg 8.8 nH). On the
retuned design the model bench at tt reads -8.11 dBm with the replica and -3.03 dBm into
50 kohm (`signoff sim signoff/gimclamp.toml model --corner tt -j 1`, commit d887cc4). The
transistor runs were not repeated on it.

## Tones

Two tones at 2.44 and 2.46 GHz, each at the stated power available from 50 ohm, read over 20
to 70 ns, which holds whole periods of both tones and of their products at 2.42, 2.48, 2.40
and 2.50 GHz. The IIP3 is the mean of both sides. The model and the transistors use the same
tones and window.

## Transistor runs

`make two_tone` (`signoff sim scripts/recorded_runs.toml two_tone --corner tt --samples 0 -j 1`)
runs the whole front end with the extracted core at tt, with the board's supply and package,
the replica, and a maximum step of 5 ps. CPU time is ngspice's analysis time of each run.

| run | tone (dBm) | load | reltol | IIP3 (dBm) | CPU (s) |
|---|---|---|---|---|---|
| low_replica | -45 | replica | 1e-4 | -8.27 | 447 |
| high_replica | -40 | replica | 1e-4 | -8.04 | 451 |
| fine_replica | -40 | replica | 1e-5 | -9.82 | 628 |
| high_linear | -40 | 50 kohm | 1e-4 | -5.40 | 401 |

Between -45 and -40 dBm the third-order products grow by 2.91 dB for each dB of input, and at
-40 dBm the fifth-order products lie 35 dB under them. At reltol 1e-4 the simulator takes the
5 ps maximum step at almost every point (63 shorter steps in 14 000).

The check at a tenth of reltol fails. At reltol 1e-5 the simulator shortens 6822 of its 16 000
steps, the products are 3.6 dB larger, and a skirt round the tones reaches 2e-5 V at 2.38 and
2.40 GHz, where the run at 1e-4 has 3e-8 V off the products. The difference between the two
runs follows the 20 MHz beat of the tones, so the integration error of gear at 5 ps changes
with the signal where the step changes. Linear interpolation of the uneven steps was ruled out
first: the script now resamples the simulator's points by cubics, and the figures did not
move. Which run is nearer the truth is not settled. A run with a maximum step of 1 or 2 ps at
both tolerances would settle it, at two to five times the CPU time, and was not made. The
transistor IIP3 with the replica therefore stands at -8.0 dBm at reltol 1e-4, and at -9.8 dBm
at 1e-5, which is the figure nearest the review's -12.3 dBm.

## Model against transistors at tt

The model figures come from `signoff sim signoff/gimclamp.toml model --corner tt -j 1`, with
the same tones, at reltol 1e-4.

| load | model (dBm) | transistors, reltol 1e-4 (dBm) | difference (dB) | our target |
|---|---|---|---|---|
| replica | -8.08 | -8.04 | 0.04 | at most 1 |
| 50 kohm, LNA alone | -5.33 | -5.40 | 0.07 | at most 1 |

Before this release the model read -9.75 dBm with the replica and +9.25 dBm into 50 kohm at
the same tones, with g2 added, and -9.84 and +13.74 dBm with the cubic term alone.

The stretch row model_iip3 (at least -12 dBm, the model at tt) is met at -8.08 dBm.

## Input P1dB

`make p1db` (`signoff sim scripts/recorded_runs.toml p1db --corner tt --samples 0 -j 1`) runs
one tone at 2.44 GHz into the front end on transistors at tt with the replica, at -40, -26,
-22, -19, -16 and -13 dBm, reads the gain from the fundamental over 20 to 45 ns (61 whole
periods) and interpolates the input power where the gain is 1 dB under the gain at -40 dBm.
The gain reads 16.31 dB at -40 dBm, 16.33 dB at -26 dBm, 16.07 dB at -22 dBm and 15.31 dB at
-19 dBm, so the input P1dB lies at -19.0 dBm against the review's estimate of -19.6 dBm. These
four levels took 330, 337, 392 and 410 CPU-seconds. The -16 and -13 dBm runs and the script's
own p1db_dbm figure had not finished when this record was written.
