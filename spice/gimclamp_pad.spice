.subckt gimclamp_pad RFIN PAD VDD VSS

* PAD WIRING
* Estimates of the level above: top metal from the bond pad to the clamps' plates and the
* pad's own metal are not drawn in this IP.
xrpad RFIN PAD Rparasitic r=0.25
xcpad PAD VSS cparasitic c=10f

* PAD CLAMPS
* Extraction is capacitance only, so each zap path is worked here from the drawn counts with
* the kit's typical values: contact 17 ohm, Via1 to Via4 9 ohm, TopVia1 2.2 ohm, Metal1 0.110,
* Metal2 to Metal5 0.088 and TopMetal1 0.018 ohm/sq. Each drain path leaves by the whole pad
* plate and each source path by all four sides of the Metal5 ring, where the pins are drawn.

* clamp_p drain: 17 + 9 + 3 x 9/4 + 2.2 = 34.95 ohm an island, /132 = 0.2648, pads 0.0017, plate 0.018 x 18.34/16.80 / 3 = 0.0065
xrdrain_p PAD drain_p Rparasitic r=0.273
xclamp_p drain_p source_p gimclamp_clamp_p
* clamp_p source: 287 contacts 0.0616, Metal1 mesh 0.0112, ring Metal1 0.0037, 890 cuts at each of Via1 to Via4 4 x 0.0101, ring Metal2 to Metal5 4 x 0.0014
xrsource_p source_p VDD Rparasitic r=0.123

* clamp_n drain: 34.95 ohm an island as in clamp_p, /100 = 0.3495, pads 0.0023, plate 0.018 / 3 = 0.0060
xrdrain_n PAD drain_n Rparasitic r=0.358
xclamp_n drain_n source_n gimclamp_clamp_n
* clamp_n source: 220 contacts 0.0808, Metal1 mesh 0.0122, ring Metal1 0.0035, 910 cuts at each of Via1 to Via4 4 x 0.0099, ring Metal2 to Metal5 4 x 0.0012
xrsource_n source_n VSS Rparasitic r=0.141

.ends gimclamp_pad
