# X8: where the waffle saving goes on the extracted clamps

The stretch row waffle_saving compares clamp_n, a waffle of 100 drain islands (400 devices of
W = 0.30 um, L = 0.5 um), with clamp_n_stripe, 20 fingers of 6.0 um at the same width and
length. Both are drawn, and Magic extracts both as single-finger devices (400 and 20), so the
card's per-finger fringe does not separate them on the extracted netlist. This run splits the
difference of the extracted clamps into its parts.

## Run

`make layout`, then `make x8` (`tclsh scripts/x8_waffle_saving.tcl`). The script runs
`signoff sim signoff/gimclamp.toml clampcap --corner tt --samples 0 -j 1` and takes that run's
deck and extracted cells. It measures the drawn islands of both waffles with
scripts/drawn_island.py and reruns the same deck in build/x8_waffle_saving/ with the cells
changed step by step:

| netlist | change to the extracted cells |
|---|---|
| extracted | none, and it must give signoff's c_clamp_n_ff within 0.01 fF |
| drawn junction | pad-side area and perimeter of every clamp_n and clamp_p device set to the drawn quarter island, as in clampcap_drawn |
| wiring removed | also the wiring capacitor of clamp_n and of the stripe removed |
| junction removed | also the pad-side area and perimeter of clamp_n and the stripe set to nearly zero |

The kit computes stripe junctions when `as` is zero, so the removed junction is written as
1e-21 m2 and 1e-15 m. PSP takes the gate edge of the junction from the width and drops an STI
edge below zero, so the gate-edge junction is still there in the last netlist, and it is
counted with the devices. The run took 18 s at tt, 27 C, on the GDS of this branch.

## Results

The run below is on the clamps redrawn for the zap (X1 record), where clamp_n has 100 islands
and its source mesh climbs to a Metal5 ring on every side. It took 15 s.

| netlist | c_pad_ff (fF) | c_clamp_n_ff (fF) | c_clamp_n_stripe_ff (fF) | waffle_saving_pct (%) |
|---|---|---|---|---|
| extracted, as signoff simulates it | 283.65 | 140.05 | 103.50 | -35.3 |
| drawn drain junction on both waffles | 241.02 | 118.11 | 103.50 | -14.1 |
| drawn junction, clamp_n and stripe wiring removed | 203.50 | 80.59 | 84.41 | 4.5 |
| drawn junction, wiring removed, pad-side drain area and STI edge removed | 184.87 | 61.96 | 61.43 | -0.9 |

| part of the waffle's excess over the stripe | waffle (fF) | stripe (fF) | difference (fF) | of the extracted stripe (%) |
|---|---|---|---|---|
| Magic's doubled drain junction | | | +21.95 | +21.2 |
| clamp wiring | 37.52 | 19.09 | +18.43 | +17.8 |
| drain junction, area and STI edge (drawn) | 18.63 | 22.97 | -4.34 | -4.2 |
| devices without them (overlap, fringe, gate-edge junction) | 61.96 | 61.43 | +0.53 | +0.5 |
| sum, extracted waffle less extracted stripe | 140.05 | 103.50 | +36.56 | +35.3 |

- Magic's doubled junction is still the largest part. With the drawn junction the waffle is
  14.1% above the stripe.
- The second part is now the wiring. The waffle's ring and via fields, rated for the zap, hold
  37.5 fF against the stripe's 19.1 fF, where the Release 1.0 clamps held 29.8 and 23.9 fF.
- The waffle's drain junction, drawn, is 18.9% below the stripe's. The devices alone with the
  drawn junction save 4.5%, and the wiring takes that back four times over.
- The devices without their drain area and STI edge differ by 0.53 fF. The waffle's 400
  narrow fingers carry slightly more overlap and gate-edge junction than 20 wide ones, and the
  fringe is the same for both because both extract as single fingers.

The same run on the Release 1.0 clamps (132 islands, Metal1 source ring) gave -22.1% on
signoff's netlist and -0.7% with the drawn junction. The parts were then +29.0 fF of doubled
junction, +5.9 fF of wiring, -5.7 fF of drawn junction and +0.7 fF in the devices.

## The island is at its legal minimum

Each island is the crossing of two active strips of width s inside a ring hole of side h. The
kit's layout rules fix both:

- Cnt.c: active encloses the 0.16 um contact by 0.07 um, so s is at least 0.30 um.
- Gat.d: poly keeps 0.07 um from active, and the ring corners lie over field, so s is at most
  h - 0.14 um.
- Cnt.f: a contact keeps 0.11 um from poly, so h is at least 0.38 um.

Gat.d with Cnt.c gives h of at least 0.44 um, which is the drawn hole. The drawn island
(0.174 um2, 1.20 um of gate edge and 0.56 um of STI edge, measured on both clamps) is
therefore the smallest legal one. A waffle with no drain area or STI edge at all, its wiring
kept, would be 99.48 fF, 3.9% below the extracted stripe, and far short of the 20% row.

The stretch row stays printed as missed. Its best figure is -14.1% with the drawn junction,
and -35.3% on signoff's netlist.
