# V1: stability on the package model

Note that the sweeps below were made on the Release 0.2 front end. On Release 1.1 the same
sparam run with 1 nH on the VSS bond (`signoff sim signoff/gimclamp.toml sparam --corner tt
--samples 0 -j 1 --at lbond_vss=1n`) gave mu_min 0.987, so the front end as it stands holds
its rows at the stated package (0.5 nH on VSS) only. This is listed as vss_bond_stability.

The powered benches now reach the chip through a package model in the board include. Both
rails have a bond wire with its resistance, and the chip's VSS is its own node behind its wire.
The ports, the board supply and the reference sit on the board's ground (node 0). The mixer
replica sits on the chip's VSS.

| parameter | value | meaning |
|---|---|---|
| lbond_vdd | 1 nH | VDD bond wire |
| rbond_vdd | 0.3 ohm | its resistance |
| lbond_vss | 0.5 nH | VSS bond wire |
| rbond_vss | 0.1 ohm | its resistance |

These are the package assumption of every powered bench. M2's gate is its own node (vcas), fed
from VDD through about 5 kohm of rppd and bypassed by 2.4 pF of MIM to the LNA's VSS, and the
bias block's M2 unit shares it. A 50 ohm rsil between Cc and the mixer gate keeps mu above 1
near 5.6 GHz (see the failure note on the shared VSS bond wire).

## Sweep

`signoff sim signoff/gimclamp.toml sparam --corner CORNER -j 1 --samples 0 --at lbond_RAIL=L`,
one rail at a time with the other at its stated value, on the extracted lna_core, Rq 760 ohm.
The least mu above 1 GHz was computed afterwards from each run's sp.txt with the same
rfmeas procs.

| corner | rail | L (nH) | gain_db (dB) | s11_db (dB) | mu_min | mu_rf_min | least mu, 1 to 20 GHz |
|---|---|---|---|---|---|---|---|
| tt | VDD | 0.5 | 16.58 | -13.54 | 1.002 | 1.0028 | 1.094 |
| tt | VDD | 1 | 16.35 | -14.02 | 1.002 | 1.0028 | 1.061 |
| tt | VDD | 2 | 16.16 | -14.02 | 1.002 | 1.0028 | 1.044 |
| tt | VDD | 3 | 16.08 | -14.02 | 1.002 | 1.0028 | 1.039 |
| tt | VSS | 0.5 | 16.35 | -14.02 | 1.002 | 1.0028 | 1.061 |
| tt | VSS | 1 | 16.50 | -12.47 | 1.002 | 1.0028 | 1.028 |
| tt | VSS | 2 | 16.62 | -11.17 | -1.020 | -1.020 | 1.018 |
| tt | VSS | 3 | 16.67 | -10.60 | -1.024 | -1.024 | 0.610 |
| fast | VDD | 0.5 | 15.95 | -10.67 | 1.002 | 1.0027 | 1.078 |
| fast | VDD | 1 | 15.69 | -12.63 | 1.002 | 1.0027 | 1.067 |
| fast | VDD | 2 | 15.44 | -14.44 | 1.002 | 1.0027 | 1.048 |
| fast | VDD | 3 | 15.33 | -15.28 | 1.002 | 1.0027 | 1.043 |
| fast | VSS | 0.5 | 15.69 | -12.63 | 1.002 | 1.0027 | 1.067 |
| fast | VSS | 1 | 16.03 | -11.29 | 1.002 | 1.0027 | 1.031 |
| fast | VSS | 2 | 16.36 | -10.09 | -1.017 | -1.017 | 0.956 |
| fast | VSS | 3 | 16.51 | -9.54 | -1.022 | -1.022 | -0.327 |

## Findings

- At the stated package every row holds at tt and fast, and the VDD wire can grow to 3 nH.
- A VSS wire of 2 nH or more makes |S11| exceed 1 from 0.5 to 0.9 GHz (see the failure note on
  the VSS bond resonance). This is open, and the package must keep the VSS wire at 1 nH or less.
- mu_rf_min misses our target of 1.05 in every case. It sits at 100 MHz, where the input is a
  nearly lossless capacitance and port 2 sees the 600 fF of Cc into the tank, so mu is close to
  1/|S22| whatever the amplifier does. Above 1 GHz the least mu is 1.03 to 1.09 for wires up to
  1 nH on VSS, mostly at 20 GHz.
- The worst in-band S11 moves with the VSS wire because the wire adds to Ls in the input loop.

## Sweep with the tank on its own feed

In a trial that was not kept, the tank was moved to its own node, fed from VDD through about
9 ohm of rsil, and the decap's damping resistor was raised to about 9 ohm (attempt 1 in the
failure note on the VSS bond resonance). The product netlist is the one of the first sweep. The sweep was repeated on the extracted lna_core with
`signoff sim signoff/gimclamp.toml sparam --corner tt,fast -j 2 --samples 0 --at lbond_vss=0.5n,1n,2n,3n`
and the same with `-j 1 --at lbond_vdd=0.5n,2n,3n`. The least mu above 1 GHz was computed
afterwards from each run's sp.txt. mu_rf_min is 1.003 at tt and 1.0028 at fast in every case.

| corner | rail | L (nH) | gain_db (dB) | s11_db (dB) | mu_min | least mu, 1 to 20 GHz |
|---|---|---|---|---|---|---|
| tt | VSS | 0.5 | 17.02 | -10.85 | 1.002 | 1.037 |
| tt | VSS | 1 | 17.47 | -8.09 | 1.002 | 1.017 |
| tt | VSS | 2 | 17.82 | -5.93 | 1.002 | 1.011 |
| tt | VSS | 3 | 17.95 | -5.02 | 1.002 | 1.010 |
| tt | VDD | 0.5 | 17.58 | -8.18 | 1.002 | 1.068 |
| tt | VDD | 2 | 16.54 | -13.60 | 1.002 | 1.026 |
| tt | VDD | 3 | 16.34 | -13.96 | 1.002 | 1.023 |
| fast | VSS | 0.5 | 16.26 | -8.41 | 1.002 | 1.042 |
| fast | VSS | 1 | 17.07 | -5.98 | 1.002 | 1.020 |
| fast | VSS | 2 | 17.92 | -3.92 | 1.002 | 1.013 |
| fast | VSS | 3 | 18.34 | -3.01 | 1.002 | 1.011 |
| fast | VDD | 0.5 | 16.45 | -5.87 | 1.002 | 1.078 |
| fast | VDD | 2 | 15.76 | -11.46 | 1.002 | 1.030 |
| fast | VDD | 3 | 15.52 | -13.02 | 1.002 | 1.026 |

The VSS rows at 0.5 nH are also the stated package (1 nH on VDD). At the stated package the
locked rows were checked at the three corners on the extracted core, with `--samples 0`.

| row | tt | slow | fast |
|---|---|---|---|
| gain_db (dB) | 17.02 | 15.18 | 16.26 |
| s11_db (dB) | -10.85 | -12.46 | -8.41 |
| mu_min | 1.002 | 1.002 | 1.002 |
| nf_db (dB) | 1.51 | 1.37 | 1.77 |
| power_mw (mW) | 5.34 | not run | not run |

The power figure is from `signoff sim signoff/gimclamp.toml tran --corner tt -j 1 --samples 0
--schematic`, which also gave a tran gain_db of 15.82 dB. The same run on the extracted blocks
(lna_core, both pad clamps and the rail clamp) did not finish within the bench's 10 minutes.
It was not repeated with the unchanged LNA, so it is not known whether the change slowed it.

- The input was unconditionally stable with up to 3 nH on either rail at tt and fast.
- Every locked row held at the stated package, but S11 kept only 0.85 dB of margin at tt
  and 0.41 dB at fast, against 4.0 and 4.6 dB without the change.
- S11 followed both bond wires. A package with 1 nH on VSS or 0.5 nH on VDD would miss the
  S11 rows, so the package must stay as stated.
