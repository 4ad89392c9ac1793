# V2: the LNA core in RF mode

M1 and M2 are sg13_lv_nmos with rfmode=1, as the kit's RF symbols instantiate them. RF mode adds
the gate resistance (rshg, rgo), the substrate network and the non-quasi-static terms of
sg13g2_moslv_parm.lib. M1 stays at 48 fingers of 2.5 um (L = 0.13 um) and M2 at 48 fingers of
3.5 um. Both are drawn by the kit's generator with every gate contacted at both ends.

## Finger width and count

The bias unit is one finger of M1, fed by the 100 uA reference, so the mirror ratio is the
finger count and M1 needs 48 fingers for 4.8 mA. The finger width cannot be chosen apart from
the unit's. At tt, VGS = 0.62 V and VDS = 0.5 V, a 2.5 um finger carries 25.4 uA/um and a 10 um
finger 34.7 uA/um (a scratch deck on the kit's models), so a unit narrower than M1's fingers
would not track it over the corners.

We ran sparam and noise at tt on the schematic in a scratch copy of the project, with each
unit one finger of M1's own width and the reference scaled to keep M1 near 4.8 mA. These runs came before the output resistor and the change of Rq described below.

| M1 | M1 current (mA) | gain_db (dB) | s11_db (dB) | nf_db (dB) |
|---|---|---|---|---|
| 48 x 2.5 um | 4.40 | 14.47 | -16.0 | 2.40 |
| 24 x 5 um | 4.71 | 15.27 | -17.6 | 2.22 |
| 16 x 7.5 um | 4.90 | 15.60 | -17.7 | 2.15 |
| 12 x 10 um | 5.06 | 15.80 | -17.8 | 2.12 |
| 8 x 15 um | 5.38 | 16.07 | -18.2 | 2.11 |

Wider fingers help, but the wider unit would need 200 to 600 uA of reference. We kept 48 x 2.5 um.
Widening M1 to 48 x 3.5 um or 48 x 5 um, or trimming the gate-source MIM and Lg, gave no better
noise figure than 2.39 dB in the same scratch runs.

## Gate resistance of one instance and of single fingers

The kit's RF model does not divide rgo (40 ohm) by the finger count. At 2.44 GHz, with VGS =
0.66 V and VDS = 0.5 V at tt, the real part of the gate impedance is:

| device | Re(Zgate) (ohm) |
|---|---|
| one instance, w = 120 um, ng = 48, rfmode=1 | 41.8 |
| 48 single-finger instances of 2.5 um, rfmode=1 | 2.4 |
| one instance, w = 120 um, ng = 48, rfmode=0 | 0.8 |

The schematic keeps M1 and M2 as one instance each, which is the kit's own form for a drawn
multi-finger device. signoff simulates the extracted RF devices finger by finger, so the
extracted core carries about 2.4 ohm of gate resistance where the schematic carries 42 ohm. The
noise figure at tt is 2.4 dB on the schematic and 1.5 dB on the extracted core. We take no side
here. The truth needs a measured multi-finger RF device.

## Extracted devices

`signoff run signoff/gimclamp_lna_core.toml -j 2` (DRC clean, LVS match) writes the extracted
netlist. Magic gives one device a finger, and signoff adds rfmode=1 and pre_layout=0:

| gate net | devices | W (um) | L (um) | rfmode | pre_layout |
|---|---|---|---|---|---|
| GATE (M1) | 48 | 2.5 | 0.13 | 1 | 0 |
| CASCODE (M2) | 48 | 3.5 | 0.13 | 1 | 0 |

The two outer fingers of each device carry the larger end junctions (0.85 and 1.19 um2 against
0.475 and 0.665 um2 inside). The wiring capacitance that Magic
extracts is largest from DRAIN to mid (54 fF) and from SOURCE to mid (38 fF), where the Metal3
straps of alternate columns run side by side.

## Figures

`signoff sim signoff/gimclamp.toml BENCH --corner CORNER -j 1 --samples 0`, with the extracted
core (layout key set) and with --schematic, on the package model of the V1 record (VDD bond
1 nH, VSS bond 0.5 nH). Rq is 760 ohm.

| figure | our target | tt sch / ext | slow sch / ext | fast sch / ext |
|---|---|---|---|---|
| sparam gain_db (dB) | at least 14 | 14.80 / 16.35 | 13.06 / 14.65 | 14.98 / 15.69 |
| sparam gain_db, 30 samples (dB) | at least 14 | | - / 14.29 to 14.86 | |
| sparam s11_db (dB) | | -15.7 / -14.0 | -13.6 / -12.2 | -13.4 / -12.6 |
| sparam mu_min | | 1.002 / 1.002 | 1.002 / 1.002 | 1.002 / 1.002 |
| sparam mu_rf_min | 1.05 | 1.003 / 1.003 | 1.003 / 1.003 | 1.003 / 1.003 |
| noise nf_db (dB) | 2.0 at tt, 2.5 | 2.41 / 1.48 | 2.13 / 1.34 | 2.87 / 1.72 |
| tran gain_db (dB) | | 15.28 / 16.66 | - / 15.44 | - / 16.17 |
| tran power_mw (mW) | | 5.34 / 5.34 | - / 4.38 | - / 6.32 |

tran was run on the schematic at tt only, and on the extracted core at all three corners. The
mismatch samples were run on the extracted core only.

On the extracted core every row of the specification holds, and our own targets for noise and
gain hold at every corner and in every sample. On the schematic the noise figure misses our
2.0 dB at tt and 2.5 dB at fast, and the gain misses our 14 dB at slow, because of the 42 ohm
of gate resistance above, largely. mu_rf_min misses 1.05 at 100 MHz for the reason given in the V1
record.
