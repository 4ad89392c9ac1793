# R5: rail clamp on a supply ramp

The rail clamp (spice/gimclamp_rail_clamp.spice) is triggered by rppd of about 100 kohm and a
3.75 pF cap_cmim, a time constant near 0.39 us (about 0.31 us at bcs and 0.47 us at wcs). An inverter
drives a 2000 um sg13_lv NMOS from VDD to VSS. On a 1 us supply ramp the RC node lags VDD, so the
clamp turns on for a few hundred nanoseconds and then releases. The ramp bench (benches/ramp.sp)
prints both the leakage that is left 10 us after the ramp and the surge during it.

## Testbench

- VDD ramps from 0 V to the corner supply in 1 us through the board supply model of
  benches/board.inc (regulator, bulk decoupling, bond wire).
- IREF comes from the board reference (100 uA with 100 kohm in parallel).
- The pad sees 50 ohm to ground, and RFOUT drives the mixer replica.
- The rail clamp current is the current of the VDD bus resistor (xdut.xrvdd_bus), read with an
  @ probe. That resistor carries the rail clamp alone, and the kit's temperature coefficient is
  already applied to it. No source is placed inside the IP.
- i_clamp_ua is read at 11 us, and i_surge_ma is the peak from 0 to 2 us. The deck prints neither
  figure if the transient stops early.

## Results

All figures are from the schematic, with `signoff sim signoff/gimclamp.toml ramp --corner X`.
The pad clamps were the generated waffle netlists and the LNA was its first full cut.

| run | corner | i_clamp_ua | i_surge_ma |
|---|---|---|---|
| ramp, tt | tt, 1.2 V, 27 C | 0.127 | 24.5 |
| ramp, slow | ss, 1.0 V, -20 C | 0.00043 | 0.074 |
| ramp, fast | ff, 1.32 V, 85 C | 7.56 | 58.3 |

The specification's limit is 100 uA at the fast corner, so the leakage row is met with a wide
margin. The surge is largest at fast, where the clamp carries about 58 mA for a few hundred
nanoseconds near the end of the ramp.

## Crossings

We also ran the cases that the corner set leaves out. The first four used `--at` on the same
bench. The last one ran the deck that signoff wrote for the fast corner in ngspice directly,
with the wcs resistor and capacitor sections in place of bcs, so the trigger is at its slowest
while the transistors are fast.

| run | conditions | i_clamp_ua | i_surge_ma |
|---|---|---|---|
| ramp, fast, `--at vdd=1.0` | ff, 1.0 V, 85 C | 6.20 | 25.5 |
| ramp, fast, `--at temp=-20` | ff, 1.32 V, -20 C | 0.090 | 11.0 |
| ramp, tt, `--at temp=85` | tt, 1.2 V, 85 C | 1.59 | 57.4 |
| ramp, slow, `--at temp=85` | ss, 1.0 V, 85 C | 0.145 | 23.1 |
| ramp deck of the fast corner, res_wcs and cap_wcs | ff, 1.32 V, 85 C | 7.56 | 165 |

The surge follows the trigger time constant closely, because the RC lag at the end of the ramp
sits near the inverter's trip point. With a slow trigger and fast transistors it reaches 165 mA.
A wider inverter NMOS would lower the trip point and halve the surge, but it shortens the hold
time on a zap, so we kept the narrow one.

## Open items

- At slow, and at fast with -20 C, signoff reports rail_clamp_leakage as not measured, because
  a leakage far below 1 uA looks to it like a figure in the wrong unit. The bench prints uA. The
  [[bench]] entry for ramp needs `as_printed = ["i_clamp_ua"]`. The row itself is held at fast
  only, where it is read normally.
