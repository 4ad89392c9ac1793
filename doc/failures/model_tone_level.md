# Two-tone IIP3 of the model read at the mixer's limit

The first two-tone run used -30 dBm a tone and read an IIP3 near -8 dBm. The product next to
each tone barely grew between -30 and -20 dBm, and stayed the same with the model's cubic
term set to zero. At -30 dBm the replica gate swings about 0.28 V a tone, which drives the
mixer pair of the board's replica into limiting, so the products were not third order.

The bench now runs -50 and -40 dBm tones. Their products grow by 29.6 dB for 10 dB of input,
and the two IIP3 figures agreed within 0.3 dB at tt. The bench stops with an error if they differ
by more than 0.5 dB. It reads iip3_dbm from the -40 dBm run, with the replica as the load.

Run: the two-tone deck of `signoff sim signoff/gimclamp.toml model --corner tt`, rerun by
hand at -50, -40, -30 and -20 dBm, with the replica and with 50 kohm in its place.
