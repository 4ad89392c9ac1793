# R5: rail clamp on a supply ramp

The rail clamp (spice/gimclamp_rail_clamp.spice) fires from a 50 ns RC trigger and holds through
a separate timer of about 2 us (see the record of the rail clamp hold, V3). A 1 us supply ramp
lags the trigger by about 60 mV, far below a PMOS threshold, so the clamp stays off at power-up.
Release 0.1 had one 0.4 us trigger, which turned the clamp on near the end of every ramp for a
few hundred nanoseconds. The ramp bench (benches/ramp.sp) prints the leakage that is left 10 us
after the ramp and the surge during it.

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

`signoff sim signoff/gimclamp.toml ramp --corner tt,slow,fast -j 2 --samples 0`, once with the
rail clamp extracted from its drawn cell and once with `--schematic`. The other blocks are
schematics in both.

| run | corner | i_clamp_ua (uA) | i_surge_ma (mA) |
|---|---|---|---|
| ramp, extracted | tt, 1.2 V, 27 C | 0.128 | 0.0107 |
| ramp, extracted | slow, ss, 1.0 V, -20 C | 0.00041 | 0.0071 |
| ramp, extracted | fast, ff, 1.32 V, 85 C | 7.64 | 0.0599 |
| ramp, schematic | tt, 1.2 V, 27 C | 0.129 | 0.0081 |
| ramp, schematic | slow, ss, 1.0 V, -20 C | 0.00046 | 0.0052 |
| ramp, schematic | fast, ff, 1.32 V, 85 C | 7.64 | 0.0510 |

The specification's limit is 100 uA at the fast corner, so rail_clamp_leakage is met with a wide
margin. The leakage is the 2000 um NMOS below threshold and did not change from Release 0.1. The
surge is now under 0.1 mA at every corner, against 58 mA at fast in Release 0.1. What is left is
the charging current of the clamp's own capacitance during the ramp.

## Crossings

The first four runs use `--at` on the same bench with the extracted rail clamp. The last one ran
the deck that signoff wrote for the fast corner in ngspice directly, with the wcs resistor and
capacitor sections in place of bcs, so the trigger is at its slowest while the transistors are
fast.

| run | conditions | i_clamp_ua (uA) | i_surge_ma (mA) |
|---|---|---|---|
| ramp, fast, `--at vdd=1.0` | ff, 1.0 V, 85 C | 6.27 | 0.0484 |
| ramp, fast, `--at temp=-20` | ff, 1.32 V, -20 C | 0.091 | 0.0093 |
| ramp, tt, `--at temp=85` | tt, 1.2 V, 85 C | 1.60 | 0.0273 |
| ramp, slow, `--at temp=85` | ss, 1.0 V, 85 C | 0.146 | 0.0106 |
| ramp deck of the fast corner, res_wcs and cap_wcs | ff, 1.32 V, 85 C | 7.64 | 0.0813 |

Release 0.1 reached 165 mA in the last case, because its trigger lag at the end of the ramp sat
near the inverter's trip point. The 50 ns trigger keeps the lag near 80 mV even at wcs, so the
surge no longer follows the passives' corner.
