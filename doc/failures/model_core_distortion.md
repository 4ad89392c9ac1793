# Model IIP3 15 dB above the transistors with the LNA alone

The model's core had a cubic term g3 from a sweep of the gate alone, and g3 is near zero at the
bias (-0.0054 A/V^3 at tt), so the LNA into 50 kohm read +13.7 dBm of IIP3 in the model and
-5.4 dBm on the extracted transistors. Adding the second-order term g2 (0.087 A/V^2) between
drain and source, so that its products return through Ls, moved the model only to +9.3 dBm.

A scratch two-tone run of the LNA on transistors, with its internal nodes saved, showed why.
At -40 dBm a tone the gate-source voltage swings 8 mV a tone and the drain 92 mV, and the
drain carries a third-order product about four times what the gate-source voltage alone
explains. The drain swing is eleven times the gate swing, so terms in the drain voltage that
are small in the core's sweep of the gate count through its square and cube. Two parts of the
core were missing from the model:

- the channel current's dependence on the drain-source voltage and its cross terms with the
  gate-source voltage, from a sweep of both (model at +1.0 dBm with these);
- the nonlinear drain and gate charges, from the core's admittance at 2.44 GHz on a grid of
  gate and drain voltages round the bias (the drain charge alone took the model to -2.3 dBm).

With both the model reads -5.33 dBm into 50 kohm and -8.08 dBm with the replica, against
-5.40 and -8.04 dBm on transistors.

A charge grid of three gate voltages fixes the charges only to third order, and a fit with
fourth-order charge terms on that grid stopped as a singular system. The charge terms stop at
third order, and the channel current keeps its fourth-order terms from the finer DC sweep.

Runs: scratch decks at tt in build/scratch (LNA on transistors with the bias block and coils,
model two-tone decks with trial cards), then
`signoff sim signoff/gimclamp.toml model --corner tt -j 1`.
