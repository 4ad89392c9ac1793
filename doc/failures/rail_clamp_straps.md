# Rail clamp straps fed at one end

The Release 1.0 rail clamp collected its drain and source columns on Metal3 and Metal4 bands,
10 um wide and about 110 um long, and its VDD and VSS pins were those Metal4 bands. Nothing above
Metal4 was drawn, so the level above could only pick a band up at some point, and from there the
whole 1.33 A of a 2 kV zap ran along the band. Fed at one end, the two layers carried 34 times the
kit's DC limit (process specification, section 2.15). No segment of the path had been checked,
and because extraction is capacitance only, no bench saw the bands' resistance either.

We fixed it in the drawing rather than in the level above:

- Each band now rises through full Via3, Via4 and TopVia1 arrays along the whole row to a
  TopMetal1 band, and the TopMetal1 bands are the pins. The current crosses every level where it
  enters, so no band carries it lengthwise, and the level above can reach a pin anywhere along
  its length.
- The VSS track used to reach its band through a Metal5 riser across the VDD band. Metal5 now
  belongs to the VDD band, so the riser sits past the end of the VDD band, where the VSS band
  runs on by 5 um.
- scripts/esd_walk_rail.py measures every segment of both paths from the built GDS. Their sums
  stand in the front end as xrrail_drain and xrrail_source.

The worst segment is now a Metal1 column of the NMOS at about 5 K of adiabatic rise under the
2 kV zap. The record of the rail clamp for the zap (X1) has the runs.
