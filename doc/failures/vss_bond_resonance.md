# A VSS bond wire of 2 nH or more gives the input a negative resistance

In the package sweep, a VSS bond of 2 nH or 3 nH gives |S11| above 1 from 0.5 to 0.9 GHz at tt
and at fast (mu_min -1.02). The VSS bond and the damped 38 pF supply decap, returned through
the VDD bond, form a parallel resonance near 0.6 GHz. Just above it the chip's VSS looks
capacitive from the board, and M1's source sits on it through Ls, which gives the input a
negative real part. The 2.5 ohm damping resistor was sized for the VDD bond alone.

A larger damping resistor (about 6 ohm) kept 2 nH stable in a scratch copy, but S11 at tt fell
to -9.8 dB, because the damped decap is also part of the tank's in-band return. About 8 ohm made
3 nH stable with S11 near -6 dB. A larger bare decap (4.8 or 9.6 pF) did not help.

The package is stated as 1 nH on VDD and 0.5 nH on VSS, where every row holds. The case stays
open (vss_bond_stability in signoff/pending).

Run: the package sweep in the V1 record, and scratch copies of the sparam deck with the
damping resistor at 3, 7.5 and 12 um of rsil length.

## Attempt 1: tank fed through a resistor

This change was tried and not kept, because it trades a stability margin outside the stated
package for the S11 margin inside it. The netlist keeps the tank on VDD and 2.5 ohm of damping.

The tank (Ld, Ctank and Rq) was hung from its own node, fed from VDD through about 9 ohm of
rsil (w 10 um, l 12 um), and the damping resistor of the 38 pF decap went from 3 um to 12 um
of rsil (about 9 ohm). M2's drain sat about 40 mV lower (vds 0.598 V at tt).

Stability then held over the whole sweep on the extracted core. mu_min is 1.002 at tt and fast
for 0.5, 1, 2 and 3 nH on VSS and for 0.5, 2 and 3 nH on VDD, and the least mu between 1 and
20 GHz is 1.0095 or more. At the stated package every locked row holds at tt, slow and fast.

The cost is the input match. The tank's RF current returned through 9 ohm plus the damped
decap, so the supply network became part of the input loop, and S11 followed both bond wires.

| case | tt s11_db (dB) | fast s11_db (dB) |
|---|---|---|
| stated package | -10.85 | -8.41 |
| 1 nH on VSS | -8.09 | -5.98 |
| 3 nH on VSS | -5.02 | -3.01 |
| 0.5 nH on VDD | -8.18 | -5.87 |

Without the change the stated package gives -14.02 dB at tt and -12.63 dB at fast. The margin to
the locked S11 rows would have been 0.85 dB at tt and 0.41 dB at fast, and a package with 1 nH on VSS
or 0.5 nH on VDD would miss them.

Scratch copies of the sparam deck that did not help:

- A local 15 pF MIM from the tank node to VSS restored S11 (-15.9 dB at the stated package and
  tt), but 3 nH on VSS went unstable again (mu_min -1.01). With 2.4 or 5 pF it was unstable as
  well (mu_min -0.86 and -0.99).
- The tank hung from the damped decap's inner node, so the 38 pF is its return, gave
  -13.7 dB at 3 nH and tt, but mu_min -1.01 near 0.53 GHz.
- With the tank back on VDD, a bare decap of 10 or 20 pF with 150 pF behind 7.5 to 23 ohm left
  3 nH unstable (mu_min -1.02 to 0.32). A bare 38 pF with 240 pF behind 9 ohm gave -1.00.
- The feed resistor at 4.5 ohm made fast with 3 nH on VSS conditionally stable (mu 0.946
  near 1.7 GHz). At 14 ohm it was stable with S11 -8.61 dB at fast, little better than 9 ohm.

Every case with a low-impedance capacitive return between the tank and VSS below 1 GHz was
unstable with 3 nH on VSS. A return that is low at 2.4 GHz but resistive near 0.6 GHz likely
needs an inductor, which the kit does not offer as a device.

Runs: `signoff sim signoff/gimclamp.toml sparam --corner tt,fast -j 2 --samples 0 --at
lbond_vss=0.5n,1n,2n,3n`, the same with `--at lbond_vdd=0.5n,2n,3n`, sparam at slow, and
noise at tt, slow and fast, all on the extracted core, and tran at tt on the schematic (5.34 mW).
The figures are in the V1 record of the package sweep.

## The 1 nH claim

The README and the datasheet of Release 1.0 said that every row held with VSS bonds up to 1 nH,
from the sweep above on the Release 0.2 front end. The front end had changed since, and on
Release 1.1 sparam with 1 nH on VSS reads mu_min 0.987 at tt. We now claim the stated package
only, and the record of the sweep says which front end it measured. A claim about the package
must come from a sweep of the netlist it describes.
