# Contact resistance inside the pad clamp cells

The first clamp netlists put the per-island contact resistance (20 ohm, the kit's Rparasitic)
in series with each drain inside gimclamp_clamp_n and gimclamp_clamp_p. signoff rejected both
ESD benches with "the schematic of gimclamp_clamp_p has no .subckt Rparasitic", because a listed
cell may only hold devices that signoff knows as the kit's, and Rparasitic is not among them.

The islands are identical in the schematic, so 20 ohm per island is exactly a lumped
20/105 = 0.19 ohm per clamp. The clamps now hold only the MOS devices, and the lumped value is
placed as Rparasitic in series with each clamp (spice/gimclamp_pad.spice, 0.15 ohm since the
clamps have 132 islands). Run:
`signoff sim signoff/gimclamp.toml esd_neg --corner tt`.
