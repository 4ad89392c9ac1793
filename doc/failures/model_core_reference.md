# Model gain 0.34 dB high at slow

The first model bench read gain_error_db of 0.11 dB at tt, 0.34 dB at slow and 0.09 dB at
fast. The core's admittance matrix, applied to the node voltages of the transistor run at
slow, gave its terminal currents to 0.07%, so the block fit was right and the fault lay in
how the model used it.

The conductance terms of the drain and cascode columns acted on the node voltage less VDD,
which kept them out of the operating point. VDD is not an AC ground on the board (1 nH of
bond wire against 40 pF of decap), and the cascode column carries about 2 mS, so the model
moved the core current by several tenths of a percent and its drain by about 3 degrees.

The model now takes these terms from the node voltage against VSS, less the drain and
cascode voltages of the block run's operating point (v_drain_op, v_cascode_op). They pass a
few microamperes at the front end's operating point. A copy of each node that follows it
through a 1 us RC was tried first, and ngspice then gave an S11 of -3.7 dB, so it was dropped.
The same change added the rail clamp's load on VDD and the rppd ends' substrate capacitance.
The error is now 0.04 dB at tt, 0.06 dB at slow and 0.01 dB at fast.

Run: `signoff sim signoff/gimclamp.toml model --corner tt,slow,fast`, and a scratch copy of
the slow run's front end deck with a 0 V source in each core terminal.
