# Z3: bus resistance budget of the positive zap

In a positive zap of RFIN against VSS the current runs through the pad wiring, clamp_p
forward into VDD, the VDD bus to the rail clamp, the rail clamp and the VSS bus back to the
pin. The pad wiring (xrpad in spice/gimclamp_pad.spice) and the two buses (xrvdd_bus and
xrvss_bus in spice/gimclamp_front_end.spice) belong to the level above and are not drawn. The
netlists carry estimates of 0.25, 0.25 and 0.3 ohm, 0.8 ohm in all. This run sets all three to
the same value and reads the pad peak against their sum, so an integrator knows what the three
may spend together.

## Run

`make layout`, then `make z3` (`tclsh scripts/z3_bus_budget.tcl`). For each value the script
copies the project to build/z3_bus_budget/BENCH/rVALUE, sets r= on the three lines there and
runs `signoff sim signoff/gimclamp.toml BENCH --corner tt --samples 0 -j 1 --at temp=85`, so
the product's netlists keep their estimates. The slope is a least-squares fit over the three
points.

- Every drawn block (both pad clamps, the rail clamp, the VSSRF clamp and the LNA core) is
  simulated from its extraction, with each drawn path's resistance from the netlist. The bias
  block and the coils are schematic.
- The rail clamp is the one of Release 1.2 (50 ns trigger, 2 us hold, 4000 um NMOS). A
  redesigned rail clamp needs this run again.
- The mild edge (esd_pos) table came from the script's first version, which ran esd_pos alone,
  with the decks and netlists of commit 8258819. The harsh edge table came from
  `tclsh scripts/z3_bus_budget.tcl esd_pos_harsh` on commit f8c7bf2. `make z3` now runs both.
- Each run took about 6 CPU-minutes for esd_pos and 4 for esd_pos_harsh.

## Results

Mild edge (esd_pos: 100 pF, 1500 ohm, 10 ns rise, 1.21 A into a short), tt, 85 C.

| each (ohm) | sum (ohm) | pad peak (V) | M1 gate-source (V) | clamp_n drain-source (V) | clamp_p drain-source (V) | VDD peak (V) |
|---|---|---|---|---|---|---|
| 0.1 | 0.30 | 3.071 | 1.813 | 2.926 | 0.990 | 1.361 |
| 0.25 | 0.75 | 3.718 | 2.063 | 3.355 | 0.990 | 1.790 |
| 0.5 | 1.50 | 4.790 | 2.423 | 4.065 | 0.990 | 2.500 |

Harsh edge (esd_pos_harsh: 100 pF, 1311 ohm, 2 ns rise, 1.48 A into a short), tt, 85 C.

| each (ohm) | sum (ohm) | pad peak (V) | M1 gate-source (V) | clamp_n drain-source (V) | clamp_p drain-source (V) | VDD peak (V) |
|---|---|---|---|---|---|---|
| 0.1 | 0.30 | 3.404 | 2.280 | 3.226 | 1.000 | 1.522 |
| 0.25 | 0.75 | 4.201 | 2.756 | 3.756 | 1.000 | 2.052 |
| 0.5 | 1.50 | 5.519 | 3.493 | 4.630 | 1.000 | 2.926 |

| edge | pad peak slope against the sum | sum for a 5.0 V pad peak | pad peak with today's 0.8 ohm |
|---|---|---|---|
| mild | 1.432 V/ohm | about 1.65 ohm (extrapolated past 1.5 ohm) | 3.789 V |
| harsh | 1.762 V/ohm | about 1.20 ohm (interpolated) | 4.290 V |

The last column is the esd_pos and esd_pos_harsh runs of the netlists as they stand (record
"Z5: zaps at the harsh edge of the HBM waveform").

- The pad peak is close to linear in the sum. Its slope between neighbouring points is 1.438
  and 1.429 V/ohm at the mild edge and 1.771 and 1.757 V/ohm at the harsh one.
- The slope is higher than the peak current into a short (1.21 and 1.48 A), so a budget
  worked from the current alone is optimistic by about a fifth.
- clamp_p's drop does not move, and clamp_n's drain-source voltage rises with the pad. At 0.5 ohm
  each it reaches 4.07 V (mild) and 4.63 V (harsh), which widens the open breakdown question of
  clamp_n.
- At 0.5 ohm each the harsh edge takes the pad to 5.52 V, over our 5.0 V. The three together
  must stay under about 1.2 ohm for the harsh edge to hold 5.0 V, and today's estimates leave
  0.4 ohm of that.

## Not run

The negative zap, the other zap modes and corners other than tt at 85 C were not run with the
buses changed. The modes against VSSRF also pass the VSSRF straps (xrvssrf_bus,
xrvssrf_vss_bus), which this run leaves at their estimates.
