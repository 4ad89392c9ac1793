.subckt gimclamp_pad RFIN PAD VDD VSS

* PAD WIRING
* Top metal from the bond pad to the clamps. The pad's own metal is not part of the IP.
xrpad RFIN PAD Rparasitic r=0.25
xcpad PAD VSS cparasitic c=10f

* PAD CLAMPS
* Contact and spreading resistance of the drain islands, about 20 ohm an island, 0.15 ohm
* over 132 islands. The drawn clamps extract without resistance, so it stays here.
xrdrain_p PAD drain_p Rparasitic r=0.15
xclamp_p drain_p source_p gimclamp_clamp_p
xrsource_p source_p VDD Rparasitic r=0.1
xrdrain_n PAD drain_n Rparasitic r=0.15
xclamp_n drain_n source_n gimclamp_clamp_n
xrsource_n source_n VSS Rparasitic r=0.1

.ends gimclamp_pad
