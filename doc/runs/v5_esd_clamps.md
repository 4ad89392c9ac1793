# Pad clamps in the ESD benches, schematic and extracted

The pad clamps are the 132-island waffles of the V5 record, with 0.15 ohm of contact and
spreading resistance each in the front end.

## Runs

`signoff sim signoff/gimclamp.toml esd_pos --corner tt --at temp=27,85`, the same for esd_neg,
once on the extracted clamps (the main configuration lists their GDS) and once with
`--schematic`. The rail clamp, LNA and bias are schematic in both.

## Results

| run | temp (C) | vpad_peak_v, schematic (V) | vpad_peak_v, extracted (V) | limit |
|---|---|---|---|---|
| esd_pos | 27 | 3.430 | 3.409 | at most 5.0 |
| esd_pos | 85 | 3.641 | 3.620 | at most 5.0 |
| esd_neg | 27 | 1.643 | 1.622 | at most 5.0 |
| esd_neg | 85 | 1.717 | 1.683 | at most 5.0 |

vgs_m1_peak_v is at most 2.31 V and vdd_peak_v at most 2.45 V in every case. The extracted
clamps read about 0.02 to 0.03 V lower than the schematic.

## LNA benches

The larger extracted pad capacitance also loads the input match. `signoff sim
signoff/gimclamp.toml sparam --corner tt` and the same for noise, with the extracted clamps
and the Release 0.1 LNA, read gain_db 15.68 dB (15.74 dB on the schematic clamps), s11_db
-18.8 dB (-21.1 dB) and nf_db 1.45 dB (1.43 dB). Every row holds.

## Clamps alone

`signoff run signoff/gimclamp_clamp_n.toml -j 2`, and the same for clamp_p and the stripe,
judge each extracted clamp alone at tt, slow and fast. The forward drop is the pad voltage
at 1.33 A, without the contact resistance.

| clamp | tt | slow | fast | row |
|---|---|---|---|---|
| clamp_n forward drop (V) | 1.021 | 1.057 | 0.959 | at most 1.4 |
| clamp_p forward drop (V) | 1.042 | 1.055 | 0.994 | at most 1.4 |
| stripe capacitance (fF) | 135.2 | 135.9 | 137.7 | at most 250 |

A forward-drop deck like clamp_n's, run once on the extracted stripe and not kept, read
1.93 V (tt), 1.83 V (slow) and 2.02 V (fast), because its 20 finger instances carry the whole current through PSP's linearised
junction (review finding R1).
