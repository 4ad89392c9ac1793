# R6: bias and headroom at the corners

M1 is 48 fingers of 2.5 um (120 um, L = 0.13 um) and M2 is 48 fingers of 3.5 um, both in RF
mode. M2's gate is its own node (vcas), fed from VDD through about 5 kohm of rppd with no DC
load, so it sits at VDD less a few mV. The bias stacks one finger of M2 (gate on vcas) over one
finger of M1, fed by IREF, so the mirror is 1:48. The bench reference is 100 uA with 100 kohm
in parallel, which keeps about 7 uA of it.

The sparam bench prints the core's operating point from nets that are labelled in the drawn
lna_core (gate, source, mid, drain, vcas) and from the current in the Ls coil model, so the same
lines serve the extracted core. The mirror unit is not drawn, and its device figures still come
from the model. RF mode does not change the DC model (a 120 um device gave the same current to
seven digits with rfmode=0 and 1), so M1's vdsat is as in Release 0.1 (0.219 V at tt, 0.211 V
at slow, 0.235 V at fast).

## Runs

`signoff sim signoff/gimclamp.toml sparam --corner CORNER -j 1 --samples 0`, with the extracted
core and with --schematic, on the package model (1 nH on VDD, 0.5 nH on VSS), and the same at
slow with `--samples 30`, extracted core. The schematic and extracted runs agree to five
digits, so one column serves both.

| figure | tt | slow | fast |
|---|---|---|---|
| M1 drain current, from Ls (mA) | 4.395 | 4.302 | 4.732 |
| M1 vgs / vds (V) | 0.660 / 0.530 | 0.747 / 0.284 | 0.574 / 0.707 |
| M2 vgs / vds (V) | 0.663 / 0.637 | 0.710 / 0.684 | 0.607 / 0.578 |
| cascode gate vcas (V) | 1.198 | 0.998 | 1.318 |
| unit current (uA) | 93.4 | 92.5 | 94.2 |
| unit M1 vds / vdsat (V) | 0.494 / 0.221 | 0.276 / 0.214 | 0.529 / 0.237 |
| unit M2 vds / vdsat (V) | 0.170 / 0.219 | 0.475 / 0.186 | 0.049 / 0.329 |
| M1 / unit current ratio | 47.1 | 46.5 | 50.2 |
| IREF node (V) | 0.664 | 0.750 | 0.579 |

Over the 30 mismatch samples at slow, with the extracted core, M1 carries 3.74 to 4.78 mA
(sigma 0.24 mA), its vds stays between 0.275 and 0.298 V, and the ratio spans 40.4 to 51.7.
gain_db spans 14.29 to 14.86 dB. The extracted core has one device a finger, each with its own
mismatch draw, so the spread is a little wider than the 3.89 to 4.67 mA of the schematic in
Release 0.1.

## Notes

- At slow, M1 sits about 73 mV above its vdsat.
- Moving M2's gate and the unit's M2 gate onto vcas changed no DC figure, because vcas carries
  no current. The unit's M2 still runs in triode at tt and fast, since its drain is the IREF
  node at M1's VGS, and the ratio still moves from 46.5 to 50.2 between corners. A vcas that
  tracks M1's VGS would be needed to hold both mirror sides equal; it is open.
- IREF needs 0.75 V of compliance at slow, as planned.
