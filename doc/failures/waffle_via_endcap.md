# Via endcap enclosure on the waffle drain pads

The first redraw of the drain stacks put a 2 x 2 array at every via level on square 0.64 um
pads from Metal1 to Metal5. Magic centres the cuts in the painted via area, so every cut sat
0.015 um inside its pad on all four sides. The kit's rule deck asks that a via at a pad corner
has an endcap enclosure of 0.05 um on at least one side, and
`signoff run signoff/gimclamp_clamp_n.toml -j 2 --only drc` reported 528 errors on each of
V1.c1, V2.c1, V3.c1, V4.c1 and M2.c1 to M5.c1, one for every island and level.

The pads over the 2 x 2 arrays are now 0.72 um in x and 0.64 um in y, which gives 0.055 um of
endcap on the left and right of every cut. Both clamps then passed DRC. The Metal1 pad later
went back to a single Via1 for the capacitance (see the note on drain via capacitance).
