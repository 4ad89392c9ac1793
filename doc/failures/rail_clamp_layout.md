# First drawing of the rail clamp

The first GDS of the rail clamp failed DRC and LVS in `signoff run
signoff/gimclamp_rail_clamp.toml`. Each cause and its fix:

- M2.b. The generator's upper gate strap carries a 0.2 um tab over every finger, at
  x = 0.155 + 0.51 j. A 0.4 um riser on it left 0.155 um notches beside the tabs. Each riser now
  covers exactly two tabs.
- M2.d. The lower gate strap of a single-finger device and the Metal2 end pads of rppd
  (0.36 by 0.37 um) are below the 0.144 um2 area rule. Both get a Metal2 patch.
- M1.e. A Metal1 tab on the clamp's substrate ring made the ring wide next to the gate strap,
  which then needs 0.22 um of space. The substrate now reaches VSS through its own tap under
  the VSS band instead.
- MIM.e and TM1.b. The TopMetal1 tab of the trigger capacitor stopped 0.3 um short of its
  plate. It now overlaps the plate.
- LVS. The Metal5 tap of the hold capacitor ended at 42.0 um and its plate began at 42.9 um,
  so the bottom plate floated. The tap now reaches into the plate.

After the layout key was set in the main configuration, the trigger fault was no longer caught
(no item of spec:esd_positive went from pass to fail). esd_pos simulates the extracted rail
clamp, and the patch changed only the schematic. The patch now makes the same swap in the drawn
cell, and the fault draws the rail clamp again before the run. The first redraw failed on stale
Magic cells that the copy carried in build/layout, so the fault clears that folder first. Run:
`signoff run signoff/gimclamp.toml --only faults -j 2`, which then caught it at 8.79 V.
