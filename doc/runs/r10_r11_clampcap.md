# R10 and R11: pad clamp capacitance

Each pad clamp has 105 devices, one per 0.38 um drain island with a closed gate ring. W is
1.52 um an island (159.6 um a clamp). clamp_n has L = 0.5 um and clamp_p L = 0.13 um. The
drain junction is the island alone (0.1444 um2, 1.52 um of perimeter, all of it gate edge), so
the model sees no STI sidewall on the pad side. The stripe clamp has the same width and length
in 20 fingers with the kit's stripe junction formulas.

## Run

`signoff sim signoff/gimclamp.toml clampcap --corner tt` runs benches/clampcap.sp and then
tcl/post_clampcap.tcl. The deck builds the front end's pad node without the LNA (0.25 ohm pad
wiring, 10 fF of clamp wiring, 0.19 ohm of contact resistance and both clamps, and 0.1 ohm on the clamp_n return), holds VDD at
1.2 V from a DC source and the pad at 0 V, and drives each of three ports with 1 V AC. The post
script takes Im(Y11)/(2 pi f) at 2.44 GHz. All figures are from the schematic at tt, 27 C.

## Results

| figure | value | limit |
|---|---|---|
| c_pad_ff | 200.7 fF | at most 250 fF |
| c_clamp_n_ff (waffle, clamp_n alone) | 116.8 fF | |
| c_clamp_n_stripe_ff | 101.7 fF | |
| waffle_saving_pct | -14.9 % | stretch, at least 20 % |

clamp_p alone is about 74 fF, so the pad total is clamp_n, clamp_p and the 10 fF of wiring. The
limit is met with about 49 fF to spare.

## Why the waffle is larger

The kit's NMOS card sets its outer fringe capacitance per finger (cfrw = 2e-16/ng, scaled by
the finger width), so every single-finger instance adds about 0.3 fF of gate-edge fringe on the
pad side. With 105 instances that is about 31 fF. A single device with ng=105 and the same
junction areas and perimeters reads 85.4 fF at 2.44 GHz (scratch run), against 116.8 fF for the
105 instances. Without that fringe the waffle is 16% below the stripe, close to the 15% that
review R11 expected. The junction saving is real. The fringe per instance is a property of the
card, fitted on stripe devices, and whether silicon shows it can only be settled on the
extracted layout and on silicon. The stretch row stays printed as missed.
