# X10: M1's drawn gate access and the noise figure

The schematic's M1 is one kit device of 48 fingers, and the kit's RF card adds its gate
resistance rgo (40 ohm) once an instance. Magic extracts 48 single-finger devices, so the
extracted core carries about 2.4 ohm where the schematic carries 42 ohm. These runs put the
drawn gate access of M1 in series on the extracted core, and split the schematic finger by
finger to find what is left of the gap.

Run: `tclsh scripts/x10_gate_resistance.tcl` after `make layout`, on commit afaa819 (Release 1.1
core with the VSSRF return of Release 1.2 at its starting values), noise bench at tt. Each run
is `signoff sim signoff/gimclamp.toml noise --corner tt --samples 0 -j 1` in a copy of the
project whose LNA netlist carries the change.

## Drawn gate access

Counts and sizes were read from the built GDS of lna_core with KLayout: 48 fingers of 2.5 by
0.13 um, one 0.16 um contact on a 0.30 um poly head at each end of every finger, and an upper
and a lower gate bar of Metal1 (24.48 by 0.21 um) under Metal2 (24.48 by 0.20 um) with a Via1
at every finger. The GATE pin is the left Metal2 rail, so each bar is fed from one end. With
the kit's typical values (contact 17 ohm, GatPoly 7 ohm/sq, Metal1 0.110 and Metal2
0.088 ohm/sq):

| part | ohm |
|---|---|
| one finger end: contact, half the head and the 0.07 um neck | 24.27 |
| both ends of a finger in parallel | 12.13 |
| one bar, Metal1 and Metal2 in parallel | 5.85 |
| both bars, each fed from one end with the load spread along it (R/3, then halved) | 0.976 |
| M1's gate access, bars and 48 finger ends | 1.228 |
| the same with the channel's own poly (7 x 19.2 sq / 12 a finger) | 1.462 |

The channel's poly is part of what the card's rgo stands for, so the first sum is the one
that the extracted core lacks, and the second is an upper bound by this count.

## Noise figure

| run | nf_db at tt (dB) |
|---|---|
| extracted core | 1.458 |
| extracted core, drawn gate access in series (1.228 ohm) | 1.479 |
| extracted core, access and channel poly in series (1.462 ohm) | 1.484 |
| extracted core, 2.8 ohm in series (the pessimistic figure of the review) | 1.507 |
| schematic, one instance a device | 2.424 |
| schematic, one instance a finger | 1.543 |

The drawn gate access adds 0.02 to 0.05 dB. Splitting the schematic finger by finger moves it
from 2.42 to 1.54 dB, which is 0.88 dB of the 0.97 dB gap between schematic and extracted
core. What is left, 0.085 dB in favour of the extracted core, is the drawn wiring and junction
areas. So the part of the gap that the review could not put down to rgo also follows the
instance count: the RF card's other per-instance terms (its substrate network among them)
scale the same way. These runs do not separate rgo from those terms, and the card can't be
changed to do so. The extracted core with its drawn gate access, 1.48 dB at tt, is the figure
we stand behind. A measured multi-finger RF device would still settle which form of the card
is right for a drawn 48-finger device.
