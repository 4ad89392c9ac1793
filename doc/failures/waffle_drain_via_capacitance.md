# Pad capacitance of the redrawn drain stacks

The first redraw for the zap kept 132 islands in each clamp and gave every drain a 2 x 2
array at Via1 to Via4 under a TopMetal1 plate, with the source mesh climbing to a Metal5 ring.
Both clamps passed DRC and LVS, but `signoff sim signoff/gimclamp.toml clampcap_drawn --corner
tt --samples 0 -j 1` read 340.5 fF against the 250 fF limit. Magic put 72.3 fF of wiring from
PAD to VSS on clamp_n and 85.7 fF from PAD to VDD on clamp_p, against 29.8 fF and 28.9 fF
before.

Trial extractions of clamp_n, each changing one part of the drawing, located the cost:

| change from the first redraw | PAD to VSS (fF) |
|---|---|
| none | 72.3 |
| no TopMetal1 plate, each stack on its own | 61.9 |
| single vias at Via2 to Via4 on small pads | 68.9 |
| upper ring on Metal2 only | 72.1 |
| 0.32 um Metal1 pad with one Via1 | 46.3 |

A second Via1 needs a Metal1 pad of 0.72 um, which overhangs the 0.44 um hole onto the gate
ring and comes within 0.33 um of the source lines. That pad cost 26 fF on clamp_n, and 42 fF
on clamp_p, where the source lines are nearer.

The drains now take one contact and one Via1 in the hole and a 2 x 2 array only from Via2
up. clamp_n went from 132 to 100 islands (10 x 10), because the negative zap it carries had
the most margin. With the wider source lines that the mesh needs, clampcap_drawn reads
241.0 fF at tt. The single Via1 adds 0.05 ohm to the drain path of clamp_p and 0.07 ohm to
that of clamp_n, which the pad peaks in the X1 record include.
