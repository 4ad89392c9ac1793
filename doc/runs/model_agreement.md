# Model agreement

This record is of Release 1.0's model. Since Release 1.2 the model carries a sixth port (VSSRF),
its core's nonlinearity is fitted from the core's own transfer and charges, and its IIP3 stands
beside a transistor two-tone run (records "X4: distortion of the model and of the transistors"
and "X4 and X9: the model's fit, its zap paths and a fault that moves it"). The IIP3 of this record is not a bound on the transistors.

The Verilog-A model (module gimclamp_front_end_va, compiled by OpenVAF) has the ports of
gimclamp_front_end (RFIN, RFOUT, IREF, VDD, VSS). It holds the pad wiring and both pad clamps,
Cin, Lg, the gate capacitance, Cgs, Ls, the core, the output tank with Ld, Ctank and Rq, Cc
and the output resistor into the mixer's gate, the cascode gate's feed and bypass, the supply
decap and the rail clamp's load on VDD. The real part gm Ls / Cgs of the input is not a
parameter. It follows from the core and Ls as in the transistor circuit.

The core is its admittance matrix at 2.44 GHz, a conductance and a capacitance for each pair
of gate, source, drain and cascode gate against VSS. A cubic term g3 vgs^3 acts on a softly
limited gate-source voltage, and the drain noise is 4kT gamma gm. Each pad clamp is a forward
junction behind its series resistance beside a channel that turns on past vth, with its
capacitance and loss at idle. Every resistive part carries its thermal noise.

## Fit from block runs

The model bench (model/model_bench.tcl) simulates the blocks alone at the corner that signoff
gives it, fits the parameters with the procs of tcl/model_fit.tcl, and writes the model card.
lna_core, the pad clamps and the rail clamp come from their extracted layout, and the bias
block and the coil from their netlists.

| deck | blocks | parameters |
|---|---|---|
| model/coils.sp | gimclamp_coil at the design's L, Q and self-capacitance | L and series R of Lg, Ls and Ld at 2.44 GHz, DC loss of Ls and Ld |
| model/passives.sp | kit MIMs, rppd, rsil, Rparasitic and cparasitic at the design's sizes | Cin, Cgs, Ctank, Cc, the cascode bypass, both decaps, Rb, Rq, rcas, the output and damping resistors, the rppd ends' substrate capacitance, the wire factors |
| model/core.sp | gimclamp_lna_core with gimclamp_bias, source and drain at the drops of Ls and Ld | admittance matrix, gm and g3 from a sweep of 40 mV each side of the bias, gamma from the short-circuit drain noise, bias current and drain and cascode voltages |
| model/clamps.sp | gimclamp_clamp_p and gimclamp_clamp_n through the pad wiring, the kit's gate clamp devices, gimclamp_rail_clamp through its buses | clamp I-V from 50 uA to 1.33 A, each clamp's admittance with the pad at 0 V, gate clamp capacitance, rail clamp load on VDD |

The sizes, coil values and wire loads are the design's own and live in these decks. No model
parameter comes from spice/gimclamp_lna.spice, and the model's decks do not include it, so a
slip in that netlist moves the transistors and not the model.

The bench then runs the model and the whole front end on transistors in the circuit of the
S-parameter bench (board supply with its package, reference, 50 ohm port, mixer replica),
each with one .ac run. It runs the noise bench's deck with the model in place of the front
end and its own post script, a two-tone transient of the model, and the HBM network of the
zap benches into the model.

## Runs

- `signoff sim signoff/gimclamp.toml model --corner tt,slow,fast -j 2 --samples 0` and the
  same at `--corner tt --at temp=85`.
- `signoff sim signoff/gimclamp.toml sparam noise --corner tt,slow,fast -j 2 --samples 0`.

Each model bench run took 1.5 to 2.2 minutes on one core, signoff's own work included.

## Gain at 2.44 GHz

Source EMF to replica gate, less 6 dB. The transistor figure comes from the model bench's own
.ac run of the whole front end with the extracted core.

| corner | model (dB) | transistors (dB) | gain_error_db (dB) | limit |
|---|---|---|---|---|
| tt | 16.744 | 16.704 | 0.040 | at most 0.5 |
| slow | 15.645 | 15.584 | 0.062 | at most 0.5 |
| fast | 16.125 | 16.111 | 0.014 | at most 0.5 |
| tt, 85 C | 16.374 | 16.334 | 0.040 | |

## Gain, S11 and noise figure in band

Worst over 2.400 to 2.4835 GHz. The model figures come from the model bench, the transistor
figures from sparam and noise on the extracted core.

| corner | gain, model (dB) | gain_db (dB) | S11, model (dB) | s11_db (dB) | NF, model (dB) | nf_db (dB) |
|---|---|---|---|---|---|---|
| tt | 16.441 | 16.394 | -15.183 | -15.248 | 1.537 | 1.486 |
| slow | 14.790 | 14.723 | -13.522 | -13.532 | 1.415 | 1.343 |
| fast | 15.640 | 15.633 | -12.064 | -12.088 | 1.755 | 1.744 |

The model reads the gain 0.01 to 0.07 dB high, S11 within 0.07 dB, and the noise figure 0.01
to 0.07 dB high. The model's drain noise holds all of the core's own noise in gamma (0.85 to
0.89), read with the gate held by an ideal source. The core's gate resistance and induced gate
noise are therefore placed at the drain, which is a fair stand-in only while the source
impedance seen by the gate stays near the match.

## Pad peak under the 2 kV zaps

The model deck (model/esd_model.sp) has the HBM network of benches/esd_pos.sp and
benches/esd_neg.sp and runs 1 us. The model holds no rail clamp, so the deck adds the drawn
gimclamp_rail_clamp through the front end's VDD and VSS buses, and the model card leaves out
its own copy of the rail clamp's load. The model figures come from the model bench at tt,
27 C and 85 C. The extracted figures are those of the datasheet's protection section, from
`signoff sim signoff/gimclamp.toml esd_pos esd_neg --corner tt` on the extracted core. We did
not rerun those two benches here.

| zap | temp (C) | model (V) | extracted core (V) | difference (V) |
|---|---|---|---|---|
| +2 kV | 27 | 3.443 | 3.45 | -0.01 |
| +2 kV | 85 | 3.661 | 3.66 | 0.00 |
| -2 kV | 27 | 1.622 | 1.62 | 0.00 |
| -2 kV | 85 | 1.683 | 1.68 | 0.00 |

At the slow (-20 C) and fast (85 C) corners the model figures come from the same model bench
runs, and the extracted figures from the crossings runs of esd_pos and esd_neg at those
corners (`tclsh scripts/crossings.tcl -benches esd_pos`, and esd_neg, doc/runs/crossings.md).

| zap | corner | model (V) | extracted core (V) | difference (V) |
|---|---|---|---|---|
| +2 kV | slow, -20 C | 3.370 | 3.386 | -0.016 |
| +2 kV | fast, 85 C | 3.556 | 3.550 | 0.006 |
| -2 kV | slow, -20 C | 1.557 | 1.557 | 0.000 |
| -2 kV | fast, 85 C | 1.683 | 1.683 | 0.000 |

The positive peak depends on the drawn rail clamp as much as on the model. The model's clamp
I-V is written beside the extracted clamps' I-V in each run folder (clamp_iv_model.txt and
clamp_iv_extracted.txt, current in A and pad voltage in V through the pad wiring). At 1.33 A
the two agree within 4 mV at every corner. The largest difference is 45 mV, at 10 mA on
clamp_p at fast, where the fit is weakest between the junction and the channel.

## IIP3

Two tones at 2.43 and 2.45 GHz, -50 and -40 dBm each, with the products at 2.41 and
2.47 GHz read over 100 ns after 20 ns of settling. The bench stops if the two levels give
IIP3 figures more than 0.5 dB apart.

| corner | iip3_dbm, replica load (dBm) | 50 kohm load (dBm) | core g3 (A/V^3) |
|---|---|---|---|
| tt | -10.35 | 15.69 | -0.0028 |
| slow | -9.38 | -0.72 | -0.144 |
| fast | -8.15 | 9.12 | 0.0115 |

The stretch row reads tt, -10.35 dBm against at least -12 dBm. With the replica as the load,
the mixer's input pair sets the IIP3. With 50 kohm in its place, the core's cubic term alone
sets it, and at tt the core sits close to the zero of its third derivative. The model has no
compression in M2 or in the tank swing. Its IIP3 is therefore an upper bound for the front
end on transistors, and no transistor two-tone run was made to compare.

## A slip outside the fitted blocks

We ran the tt model bench in scratch copies of the project with one part of
spice/gimclamp_lna.spice at the wrong size. The model stayed at 16.744 dB in both.

| slip | transistors at 2.44 GHz (dB) | gain_error_db (dB) |
|---|---|---|
| Ctank at 1.5 times (29.15 um square MIM) | 9.183 | 7.560 |
| Cc at half (14.1 um square MIM) | 16.175 | 0.568 |

The Ctank slip also fails the gain row. The Cc slip passes every other row at tt and fails
model_agreement alone, by a small margin.

## Limits of the model

- The core is exact at 2.44 GHz only. Its conductances and capacitances are held constant
  over frequency, so the model says nothing about stability or out-of-band gain.
- The clamp capacitances are those at idle. Under a zap they stay constant.
- The gate clamps are capacitance only, so the model gives no M1 gate peak under a zap.
- The model's operating point carries the core's bias current from VDD to VSS, and IREF
  sees the bias diode as a resistor.
