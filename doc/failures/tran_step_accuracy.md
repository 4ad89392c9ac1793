# Transient gain read low with the default step control

The first tran bench left the step to ngspice's error control, so the 1 us power-up would stay
cheap. At tt it printed gain_db = 15.67 dB, while the sparam .ac run gives 15.87 dB at 2.44 GHz
and a 0.5 ps fixed-step copy of the tone window gives 15.87 dB. The default truncation limit
(trtol = 7) lets gear take steps long enough to damp the 2.44 GHz tone by 0.2 dB.

A pulse source with corners every 2 ps from just before the tone held the step short and gave
15.84 dB. With the waffle clamps in the front end (210 devices), that took about 3 minutes a
corner, over the 2 minute budget. The bench now sets trtol = 0.3 in its control block. The tone is
then resolved, the power-up keeps its long steps, and a corner takes about 30 s, with
gain_db = 15.86 dB at tt.

Run: `signoff sim signoff/gimclamp.toml tran --corner tt`, with each step setting.
