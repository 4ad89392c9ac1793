# Waffle clamp larger than the stripe clamp

In Release 0.1 clampcap printed waffle_saving_pct = -14.9 at tt on the schematic: the
105-island waffle clamp_n was 116.8 fF and the stripe of equal width 101.7 fF. The kit's NMOS
card sets its outer gate fringe per finger (cfrw = 2e-16/ng times the finger width), so a
schematic stripe written as one ng=20 line carries a twentieth of the fringe that the waffle's
single-finger devices carry. On the schematic of today's 528 devices the saving is -25.5%.

That argument holds only on the schematic. Magic extracts the drawn stripe as 20 single-finger
devices too, so on the extracted clamps both carry the same fringe. With the clamps redrawn
for the zap the saving is -35.3% at tt on signoff's netlist, and the X8 record splits the
waffle's excess of 36.6 fF over the stripe:

| part | waffle less stripe (fF) |
|---|---|
| Magic's doubled drain junction | +22.0 |
| clamp wiring, with the source ring and via fields rated for the zap | +18.4 |
| drain junction, area and STI edge, as drawn | -4.3 |
| devices without them (overlap and gate-edge junction of narrow fingers) | +0.5 |

With the drawn junction the waffle is 14.1% above the stripe. The waffle's junction saving is
real (18.9% of the stripe's junction) but small against the devices' overlap and the wiring.
On the Release 1.0 clamps, whose Metal1 source ring was not rated for the zap, the same split
gave -22.1% and -0.7% with the drawn junction.

No fix in the design. The kit's rules Cnt.c, Gat.d and Cnt.f fix the active strip at 0.30 um
and the ring hole at 0.44 um, so the drawn island is already the smallest legal one. Even a
waffle with no drain area or STI edge at all would save only 3.9% against the extracted
stripe. Fewer, larger islands would raise the forward drop (R1), and the zap needs the wiring.
The stretch row stays printed as missed. Run: `make x8` after `make layout`.
