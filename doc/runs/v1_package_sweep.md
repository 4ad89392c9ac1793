# V1: stability on the package model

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
