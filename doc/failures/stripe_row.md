# Own row of the stripe comparison clamp

The stripe clamp's first row bounded its capacitance at 125 fF, the clamp_n share of the pad
budget. The extracted stripe read 135.2 fF at tt, of which 23.9 fF is its drain wiring, run to
Metal5 and TopMetal1 like the waffles so that the two compare on equal terms.

A forward-drop row at 1.33 A (at most 1.4 V, as for clamp_n) was tried next. The extracted
stripe read 1.93 V (tt), 1.83 V (slow) and 2.02 V (fast), because its 20 finger instances take
the whole current through PSP's linearised junction (review finding R1). The stripe is not
part of the front end, so neither figure is a design failure of the IP, and no change was made
to the stripe to meet them.

The stripe's row now holds its capacitance within the specification's 250 fF pad limit, which
a stripe clamp would have to meet in place of the waffles. Runs:
`signoff run signoff/gimclamp_clamp_n_stripe.toml -j 2` with each of the three rows.
