# R10 and R11: pad clamp capacitance

Each pad clamp is 132 waffle islands of four devices of W = 0.30 um (158.4 um a clamp), drawn
and extracted as in the V5 record. clamp_n has L = 0.5 um and clamp_p L = 0.13 um. The stripe
clamp has the width and length of clamp_n in 20 fingers of 7.92 um. All three drawn clamps run
their drains through via stacks to Metal5 and a TopMetal1 bar.

## Run

`signoff sim signoff/gimclamp.toml clampcap --corner tt` runs benches/clampcap.sp and then
tcl/post_clampcap.tcl, on the extracted clamps (the main configuration lists their layout) and
again with `--schematic`. The deck builds the front end's pad node without the LNA (0.25 ohm pad
wiring, 10 fF of clamp wiring, 0.15 ohm of contact resistance and both clamps, and 0.1 ohm on
the clamp_n return), holds VDD at 1.2 V from a DC source and the pad at 0 V, and drives each of
three ports with 1 V AC. The post script takes Im(Y11)/(2 pi f) at 2.44 GHz. All figures are at
tt, 27 C.

## Results

| figure | schematic | extracted | extracted, drawn drain junction | limit |
|---|---|---|---|---|
| c_pad_ff (fF) | 215.9 | 292.1 | 242.5 | at most 250 |
| c_clamp_n_ff, waffle alone (fF) | 126.6 | 165.1 | 136.1 | |
| c_clamp_n_stripe_ff (fF) | 100.9 | 135.2 | 135.2 | |
| waffle_saving_pct (%) | -25.5 | -22.1 | -0.7 | stretch, at least 20 |

The third column is a scratch rerun of the extracted deck in which each waffle device's drain
AD and PD were set to a quarter of the drawn island instead of Magic's half (V5 record).

- On the schematic the pad meets the limit with 34 fF to spare.
- The extracted clamps add about 62 fF of drain wiring (29.8 fF on clamp_n, 32.2 fF on clamp_p).
  signoff gives every extracted device pre_layout=0, which shortens the card's gate overlap
  (lov from 29 to 20 nm) and takes about 35 fF off. Magic doubles the waffle drain junction,
  which adds about 50 fF. On signoff's netlist the clamp_capacitance row is therefore missed.
  With the drawn junction it is met by 7.5 fF. The row stays judged on signoff's netlist,
  with a 'tool:' entry in the pending list.
- The stripe's drain junction is extracted correctly and its wiring is 23.9 fF, so its
  extracted figure is the drawn one.

## Why the waffle is not smaller

The kit's NMOS card sets its outer fringe capacitance per finger (cfrw = 2e-16/ng, scaled by
the finger width), so each of the 528 single-finger devices carries its own gate-edge fringe.
On the schematic that outweighs the junction saving, as it did with 105 islands in Release 0.1.
In the layout the waffle carries 29.8 fF of wiring against the stripe's 23.9 fF, and with the
drawn junction the waffle clamp is 0.7% above the stripe. The stretch row stays printed as missed.
