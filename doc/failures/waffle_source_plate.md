# Drain wiring capacitance of the waffle source plate

The first full waffles joined the sources with a Metal1 plate over the whole array, with a
0.68 um hole round each drain pad. Both clamps passed DRC and LVS, but clampcap on the
extracted clamps read 340.3 fF at tt against the 250 fF limit. Magic put 59.3 fF of wiring from
PAD to VSS on clamp_n and 47.7 fF from PAD to VDD on clamp_p. Every drain pad and via stack sat
0.18 um from source metal on four sides.

The sources are now joined by narrow Metal1 lines midway between drains, with a Metal1 ring
over the poly frame and the tap. With 0.16 um lines the wiring fell to 27.8 fF (clamp_n) and
28.8 fF (clamp_p). The final layout has 0.30 um lines in clamp_n, where the pitch leaves room,
and reads 29.8 fF and 28.9 fF. clampcap fell to 292.1 fF. The rest of the miss is Magic's junction share (the V5 record).

The first narrow lines stopped 0.14 um short of the ring and failed M1.b and M1.e. The ring
now takes in the outermost lines. Runs: `signoff run signoff/gimclamp_clamp_n.toml -j 2` (and
clamp_p), `signoff sim signoff/gimclamp.toml clampcap --corner tt`.
