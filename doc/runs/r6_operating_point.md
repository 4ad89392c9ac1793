# R6: bias and headroom at the corners

M1 is 48 fingers of 2.5 um (120 um, L = 0.13 um) and M2 is 48 fingers of 3.5 um. The bias
stacks one finger of each, fed by IREF, so the mirror is 1:48. The bench reference is 100 uA
with 100 kohm in parallel, which keeps about 7 uA of it. M1 was widened from the 80 um of the
plan because at 4.8 mA the 80 um device gives 32 mS and a vdsat of 0.25 V at tt, against 39 mS
and 0.22 V at 120 um, and the wider device gave 1 dB more gain at slow in a scratch sweep.

## Runs

`signoff sim signoff/gimclamp.toml sparam --corner tt` (and slow, fast), which prints the
operating point before its .ac run, and the same at slow with the 30 fixed-seed mismatch
samples. All figures are from the schematic. vdsat is the PSP model's vdss.

| figure | tt | slow | fast |
|---|---|---|---|
| M1 drain current (mA) | 4.396 | 4.303 | 4.733 |
| M1 vds / vdsat (V) | 0.531 / 0.219 | 0.285 / 0.211 | 0.707 / 0.235 |
| M2 vds / vdsat (V) | 0.637 / 0.196 | 0.684 / 0.178 | 0.578 / 0.217 |
| unit current (uA) | 93.4 | 92.5 | 94.2 |
| unit M1 vds / vdsat (V) | 0.494 / 0.221 | 0.276 / 0.214 | 0.530 / 0.237 |
| unit M2 vds / vdsat (V) | 0.170 / 0.219 | 0.474 / 0.186 | 0.049 / 0.329 |
| IREF node (V) | 0.664 | 0.750 | 0.579 |
| replica gate (V) | 0.600 | 0.600 | 0.600 |
| M1 / unit current ratio | 47.1 | 46.5 | 50.2 |

Over the 30 mismatch samples at slow, M1 carries 3.885 to 4.666 mA (sigma 0.21 mA) and its vds
stays between 0.275 and 0.296 V. The single-finger unit sets most of that spread. The worst
sample still gives gain_db = 14.45 dB.

## Notes

- At slow, M1 sits 74 mV above its vdsat, less than the 0.15 V that the plan expected, because
  PSP gives a vdsat near 0.21 V at this current. The gain at slow is 14.6 dB, so we kept the
  cascode as it is.
- The unit's M2 runs in triode at tt and fast, because its drain is the IREF node at M1's VGS.
  Its source then sits up to 0.18 V below M1's drain in the core, and the ratio moves from 47 to
  50 between corners. Both mirror sides match at slow, where headroom matters.
- IREF needs 0.75 V of compliance at slow, as planned.
