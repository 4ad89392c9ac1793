# X8: where the waffle saving goes on the extracted clamps

The stretch row waffle_saving compares clamp_n, a waffle of 132 drain islands (528 devices of
W = 0.30 um, L = 0.5 um), with clamp_n_stripe, 20 fingers of 7.92 um at the same width and
length. Both are drawn, and Magic extracts both as single-finger devices (528 and 20), so the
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

| netlist | c_pad_ff (fF) | c_clamp_n_ff (fF) | c_clamp_n_stripe_ff (fF) | waffle_saving_pct (%) |
|---|---|---|---|---|
| extracted, as signoff simulates it | 292.14 | 165.11 | 135.23 | -22.1 |
| drawn drain junction on both waffles | 242.48 | 136.14 | 135.23 | -0.7 |
| drawn junction, clamp_n and stripe wiring removed | 212.72 | 106.38 | 111.36 | 4.5 |
| drawn junction, wiring removed, pad-side drain area and STI edge removed | 188.12 | 81.78 | 81.09 | -0.8 |

| part of the waffle's excess over the stripe | waffle (fF) | stripe (fF) | difference (fF) | of the extracted stripe (%) |
|---|---|---|---|---|
| Magic's doubled drain junction | | | +28.97 | +21.4 |
| clamp wiring | 29.76 | 23.87 | +5.90 | +4.4 |
| drain junction, area and STI edge (drawn) | 24.60 | 30.27 | -5.67 | -4.2 |
| devices without them (overlap, fringe, gate-edge junction) | 81.78 | 81.09 | +0.69 | +0.5 |
| sum, extracted waffle less extracted stripe | 165.11 | 135.23 | +29.88 | +22.1 |

- Magic's doubled junction makes up almost the whole of the -22.1%. With the drawn junction
  the waffle is 0.7% above the stripe.
- The waffle's drain junction, drawn, is 18.7% below the stripe's. The devices alone with the
  drawn junction save 4.5%, and the waffle's 5.9 fF of extra wiring takes that back.
- The devices without their drain area and STI edge differ by 0.69 fF. The waffle's 528
  narrow fingers carry slightly more overlap and gate-edge junction than 20 wide ones, and the
  fringe is the same for both because both extract as single fingers.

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
kept, would be 111.55 fF, 17.5% below the extracted stripe, and still short of the 20% row.

The stretch row stays printed as missed. Its best figure is -0.7% with the drawn junction, and
-22.1% on signoff's netlist.
