# LNA benches at the three corners

The LNA is an inductively degenerated cascode. M1 (120 um) runs near 4.4 mA from a 1:48
mirror of the bench reference. Cin (5.5 pF), Lg (8.2 nH, Q 15), a 300 fF gate-source MIM and
Ls (0.6 nH, Q 10) match the pad to 50 ohm with the pad clamps in place. The 4 nH load coil
(Q 10) resonates with an 850 fF MIM, and Rq (650 ohm) sets the tank Q near 5. Cc (600 fF) couples
the tank to the mixer replica. The supply decap is 2.4 pF bare and 38 pF behind 2.5 ohm.

## Runs

`signoff sim signoff/gimclamp.toml BENCH --corner CORNER --samples 0` for the benches sparam,
noise and tran at tt, slow and fast, and sparam at slow with its 30 fixed-seed mismatch
samples. The front end held the waffle pad clamps with their contact resistance and the
RC-triggered rail clamp. All figures are from the schematic.

| figure | limit | tt | slow | fast |
|---|---|---|---|---|
| sparam gain_db (dB) | at least 10 | 15.74 | 14.60 | 14.53 |
| sparam gain_db, 30 samples (dB) | at least 10 | | 14.45 to 14.80 | |
| sparam s11_db (dB) | -10 at tt, -8 | -21.1 | -20.4 | -14.4 |
| sparam mu_min | at least 1 | 1.002 | 1.002 | 1.002 |
| noise nf_db (dB) | 4.0 at tt, 5.0 | 1.43 | 1.26 | 1.70 |
| tran gain_db (dB) | at least 10 | 15.86 | 15.21 | 15.06 |
| tran power_mw (mW) | 7.5 at tt | 5.34 | 4.38 | 6.32 |
| tran i_peak_ma (mA) | | 24.5 | 0.07 | 58.2 |

The in-band figures are the worst over 2.400 to 2.4835 GHz. The tran gain is read at 2.44 GHz
alone, so at slow and fast, where the MIM spread detunes the tank, it sits above the band-edge
sparam figure. mu_min is set at low frequency, where the input is a nearly lossless capacitance
and mu is 1/|S22|.

## Noise budget at tt

The .noise summary at 2.44 GHz (scratch copy of the noise deck) gives these parts of F - 1:

| contributor | F - 1 |
|---|---|
| Lg series loss | 0.209 |
| M1 (channel, induced gate, gate resistance) | 0.094 |
| Rb | 0.018 |
| load coil loss | 0.017 |
| Ls series loss | 0.016 |
| Rq | 0.015 |
| M2 | 0.010 |
| pad wiring | 0.005 |
| total, with the rest | 0.387, that is 1.42 dB |

Lg dominates. The M1 share is well under the plan's 0.38, because PSP gives a channel noise
near 0.8 of 4kT gm at this bias and the input Q is low.
