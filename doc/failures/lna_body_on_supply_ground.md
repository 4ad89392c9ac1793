# M1's back gate on the VSS bond made the LNA unstable with 2 nH supply bonds

Once Ls returned through its own VSSRF bond, the sparam bench with the coils' new loss still
gave mu_min -0.672 near 0.53 GHz at tt with 2 nH on the VSS bond, and -1.0 from 0.40 to
0.63 GHz with 2 nH on both the VDD and VSS bonds. The drain current returns from the board
through the VDD bond and through the VSS bond and the damped decap. Near the ring of those bonds
with the 38 pF the chip's VSS moves with that current, and three nets still sat on it: the
cascode gate's bypass, the core's body (M1's back gate), and the n-type gate clamp.

Scratch copies of the sparam deck at tt, each change on top of the one before:

| change | 2 nH on VSS | 2 nH on VDD and VSS |
|---|---|---|
| none | -0.672 | -1.0 |
| cascode bypass to VSSRF | 1.002 | -0.845 (0.45 GHz) |
| damping resistor 2.5 to 6 ohm | 1.002 | -0.443 (0.79 GHz) |
| core body and guard ring to VSSRF | 1.002 | 0.996 (0.89 GHz) |
| n-type gate clamp to VSSRF | 1.002 | 1.002 |

Moving the decaps to VSSRF instead left 2 nH on VSS unstable at 1.68 GHz, where the VSS bond
rings with the rail clamp's drain capacitance, and cost 5.5 dB of gain. A 2.4 pF decap from
VDD to VSSRF alone was unstable at 4.7 GHz at the stated package. Removing the bare 2.4 pF or
the p-type gate clamp changed nothing.

The fix keeps every RF reference of the LNA (M1's source and body, the cascode gate's bypass,
the n-type gate clamp) on VSSRF, and the supply decaps on VSS with about 6 ohm of damping. The
drawn lna_core is unchanged, and its VSS pin is joined to VSSRF at the level above. With a
resistor of 20 or 200 ohm from VSSRF to VSS in a scratch copy (a stand-in for the substrate
between the two tap rings, which the netlist does not carry) every case above stayed stable,
but 20 ohm put S11 at -7.35 dB because the VSS bond then shares the degeneration.

Runs: scratch copies of benches/sparam.sp on the extracted lna_core at tt, then
`signoff sim signoff/gimclamp.toml package --corner tt,slow,fast -j 1` (record "X3: the LNA on
a real package").
