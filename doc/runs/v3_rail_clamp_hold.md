# V3: rail clamp that holds until the zap has decayed

The rail clamp (spice/gimclamp_rail_clamp.spice) separates the trigger from the hold time. A
short RC trigger, rppd of about 50 kohm and a 0.94 pF cap_cmim, fires on the edge of a zap. On
that edge a PMOS charges a 5.4 pF hold node to VDD, and 420 kohm of rppd discharges it over
about 2 us. A NAND of the trigger and the inverted hold node drives the gate of the 2000 um
NMOS, so the clamp is on while either the edge is fresh or the hold time is running. The hold
node only listens to the trigger, so nothing can latch. A 1 us supply ramp or a 100 mV supply
step lags the 50 ns trigger by well under a PMOS threshold, and the clamp stays off.

| device | size | reason |
|---|---|---|
| trigger rppd | w = 0.5 um, l = 100 um | about 50 kohm, drawn as two 50 um segments |
| trigger cap_cmim | 25 by 25 um | about 0.94 pF, 50 ns with the gate load |
| set PMOS | 10 um, 2 fingers | charges the hold node within the zap's edge |
| hold cap_cmim | 4 of 30 by 30 um | about 5.4 pF, the kit's largest plate is 30 um |
| hold rppd | w = 0.5 um, l = 800 um | about 420 kohm, drawn as eight 100 um segments |
| hold inverter | 4 um each | drives only the NAND's hold inputs |
| NAND, trigger PMOS | 40 um, 8 fingers | charges the clamp gate within a few ns of the edge |
| NAND, hold PMOS | 10 um, 2 fingers | keeps the charged gate up |
| NAND, NMOS stack | 10 um each | holds the gate low when powered |
| clamp NMOS | 2000 um, 200 fingers of 10 um | 1.33 A within the 1.6 V budget |

The drawn cell passes DRC, LVS and extraction in `signoff run signoff/gimclamp_rail_clamp.toml
-j 2` (SIGNOFF PASS, 12 devices after merging, 1101 fF of extracted wiring). Magic extracts the
clamp as 200 devices of 10 um, and the benches below simulate that netlist unless a row says
schematic.

## Runs

Every run uses `-j 2 --samples 0`. "Extracted" means the rail clamp from the drawn cell with
every other block on its schematic, and "schematic" adds `--schematic`.

- `signoff sim signoff/gimclamp.toml esd_pos --corner tt`, the same for esd_neg, each with and
  without `--schematic`
- `signoff sim signoff/gimclamp.toml esd_pos --corner slow --at temp=27,85` and `--corner fast`,
  the same for esd_neg. The slow corner has the resistors and capacitors at wcs (with ss
  transistors), the fast corner at bcs (with ff transistors).
- The decks that signoff wrote for esd_pos at tt (extracted), run by hand in ngspice with the
  cornerRES and cornerCAP sections set to wcs or bcs, so only the passives move
- The same deck at 27 C run by hand to 10 us, printing VDD at 5 and 10 us
- `signoff sim signoff/gimclamp_rail_clamp.toml rail_clamp_step --corner tt,slow,fast`, and at
  fast with `--schematic`
- `signoff sim signoff/gimclamp_rail_clamp.toml rail_clamp_zap --corner tt,slow,fast`

The ESD decks run for 5 us. vdd_late_peak_v is the highest VDD from 300 ns to the end, and our
target is 1.32 V.

## Positive zap

| run | corner | temp (C) | vpad_peak_v (V) | vdd_peak_v (V) | vdd_late_peak_v (V) |
|---|---|---|---|---|---|
| esd_pos, extracted | tt | 27 | 3.587 | 1.887 | 0.837 |
| esd_pos, extracted | tt | 85 | 3.827 | 2.048 | 0.843 |
| esd_pos, schematic | tt | 27 | 3.587 | 1.887 | 0.837 |
| esd_pos, schematic | tt | 85 | 3.827 | 2.048 | 0.843 |
| esd_pos, extracted | slow (ss, wcs) | 27 | 3.720 | 2.020 | 0.892 |
| esd_pos, extracted | slow (ss, wcs) | 85 | 3.975 | 2.195 | 0.901 |
| esd_pos, extracted | fast (ff, bcs) | 27 | 3.491 | 1.794 | 0.782 |
| esd_pos, extracted | fast (ff, bcs) | 85 | 3.726 | 1.949 | 0.787 |
| deck by hand, extracted | tt, res and cap wcs | 27 | 3.586 | 1.887 | 0.838 |
| deck by hand, extracted | tt, res and cap wcs | 85 | 3.826 | 2.047 | 0.843 |
| deck by hand, extracted | tt, res and cap bcs | 27 | 3.587 | 1.888 | 0.838 |
| deck by hand, extracted | tt, res and cap bcs | 85 | 3.828 | 2.049 | 0.843 |

- vdd_peak_v now comes at 20 ns, at the current peak, where the clamp's own drop and the bus
  set it. Release 0.1 peaked late instead, at 2.46 V (27 C) and 2.96 V (passives at bcs).
- Every vdd_late_peak_v falls at 300 ns, the start of its window, so VDD only falls after it.
  In the 10 us run VDD is 0.110 V at 5 us and 0.081 V at 10 us, and its highest value after
  5 us is the one at 5 us.
- The late peak meets the 1.32 V target with about 0.4 V to spare at every corner. The passives'
  corners move it by under 1 mV, because the hold time is far longer than needed.
- The pad peak is unchanged from Release 0.1 to the millivolt, and the schematic and the
  extracted rail clamp agree to 1 mV.

## Negative zap

| run | corner | temp (C) | vpad_peak_v (V) | vdd_peak_v (V) | vdd_late_peak_v (V) |
|---|---|---|---|---|---|
| esd_neg, extracted | tt | 27 | 1.813 | 0.040 | 0.040 |
| esd_neg, extracted | tt | 85 | 1.933 | 0.040 | 0.040 |
| esd_neg, schematic | tt | 27 | 1.813 | 0.040 | 0.040 |
| esd_neg, schematic | tt | 85 | 1.933 | 0.040 | 0.040 |
| esd_neg, extracted | slow (ss, wcs) | 27 | 1.814 | 0.020 | 0.020 |
| esd_neg, extracted | slow (ss, wcs) | 85 | 1.934 | 0.041 | 0.041 |
| esd_neg, extracted | fast (ff, bcs) | 27 | 1.812 | 0.043 | 0.043 |
| esd_neg, extracted | fast (ff, bcs) | 85 | 1.932 | 0.029 | 0.029 |

The negative zap returns through clamp_n into VSS, and VDD barely moves.

## Supply step

rail_clamp_step (benches/rail_clamp_step.sp) powers the rail clamp alone through the board's
regulator, bond wire and the chip's decoupling, ramps VDD to the corner supply in 1 us, and at
20 us steps it by 100 mV in 10 ns. A 0 V source in series with the clamp reads its current.
i_step_peak_ua is the highest current after the step, and i_step_settled_ua the current 10 us
after it.

| run | corner | VDD after the step (V) | i_step_peak_ua (uA) | i_step_settled_ua (uA) |
|---|---|---|---|---|
| rail_clamp_step, extracted | tt | 1.30 | 28.1 | 0.137 |
| rail_clamp_step, extracted | slow | 1.10 | 28.0 | 0.00052 |
| rail_clamp_step, extracted | fast (85 C) | 1.42 | 35.4 | 8.07 |
| rail_clamp_step, schematic | fast (85 C) | 1.42 | 22.2 | 8.08 |

The current never reaches 100 uA. Its peak is the charging current of the clamp's own
capacitance during the 10 ns edge, and the clamp does not turn on.

## Fast power-up

A supply that rises faster than the trigger fires the clamp, as any RC clamp would. We ran the
deck that signoff wrote for rail_clamp_step at fast (extracted) by hand in ngspice, with the
supply ramped to 1.32 V in 20 ns and no step. The clamp drew 0.74 A at 26 ns, then 75 uA at
2 us and 7.7 uA at 5 us, and 7.6 uA from 10 to 30 us, the same leakage as after a slow ramp.
The hold time runs out and the clamp releases, so it does not latch.

## Rail clamp alone at 1.33 A

rail_clamp_zap (benches/rail_clamp_zap.sp) drives 1.33 A into the unpowered VDD of the rail
clamp alone, with the chip's decoupling, for 40 ns after a 10 ns rise. v_clamp_v is the highest
VDD from 20 to 50 ns. The row rail_clamp_voltage of the rail clamp's configuration holds it to
the 1.6 V of the budget.

| run | corner | v_clamp_v (V) |
|---|---|---|
| rail_clamp_zap, extracted | tt | 1.382 |
| rail_clamp_zap, extracted | slow | 1.488 |
| rail_clamp_zap, extracted | fast | 1.318 |

The schematic gives the same three figures to 1 mV.

## Planted fault

tests/faults/rail_clamp_trigger.patch swaps the trigger resistor and capacitor in the schematic
and in the drawn cell, and the fault draws the rail clamp again. `signoff run
signoff/gimclamp.toml --only faults -j 2` caught it twice, the second time on the final
patch: esd_positive read 8.79 V at tt and 27 C and 8.59 V at 85 C, against 5.0 V.

## Open items

- The clamp's drain and source are strapped on Metal3 and Metal4 bands 10 um wide along the
  102 um device, and the ports are those bands. The level above must join them along their
  length, so that 1.33 A does not enter at one end.
- The architecture gives the trigger time constant as 0.3 to 0.5 us (design review R5). The
  trigger is now 50 ns, and the hold timer takes over the role of the long time constant.

## Release 1.3: trigger blanked after the hold

Release 1.3 adds a blanking PMOS that ties the trigger to VDD while the hold runs and for about
a microsecond after it, so the clamp's own release can't fire it again (record "Z1: power-up of
the rail clamp"). The trigger, the hold timer and the NAND driver keep their sizes.

| device | size | reason |
|---|---|---|
| blanking PMOS | 20 um, 4 fingers | carries the trigger MIM up with VDD's release step |
| blank_n rppd, to VDD | w = 0.5 um, l = 600 um | about 315 kohm, drawn as six 100 um segments |
| blank_n cap_cmim, to VDD | 30 by 30 um | about 1.35 pF, 420 ns with the rppd |
| blank pull-down NMOS, gate on hold | 4 um | pulls blank_n low while the hold runs |
| its series rppd | w = 0.5 um, l = 100 um | about 52 kohm, so the set PMOS fills the hold node before the blank starts |

The drawn cell passes DRC and LVS (19 devices after merging, 9 nets), and `signoff run
signoff/gimclamp_rail_clamp.toml -j 1` ended SIGNOFF PASS with its four rows at the three
corners. That run leaves rail_clamp_step out because no row reads it, so the step was run with
`signoff sim` below. The hold node still reaches VDD on the zap's edge:
in the rail_clamp_zap deck run by hand in ngspice on the schematic, with the hold node saved,
it reads 1.04 V at 50 ns against VDD's 1.05 V at tt, 1.12 against 1.12 V at slow and 0.97
against 0.99 V at fast.

Every run below is on the extracted rail clamp, with `-j 1 --samples 0`.

| run | corner | figures |
|---|---|---|
| `signoff sim signoff/gimclamp.toml esd_pos --corner tt` | tt, 27 C | vpad_peak_v 3.525, vdd_peak_v 1.706, vdd_late_peak_v 0.747 |
| same | tt, 85 C | vpad_peak_v 3.789, vdd_peak_v 1.861, vdd_late_peak_v 0.746 |
| `signoff sim signoff/gimclamp.toml esd_vdd_vss_pos esd_vdd_vss_neg --corner tt` | tt, 85 C | vpin_peak_v 1.875 (positive), 1.701 (negative) |
| `signoff sim signoff/gimclamp.toml ramp --corner fast` | fast, 85 C | i_clamp_ua 15.07, i_surge_ma 0.145 |
| `signoff sim signoff/gimclamp_rail_clamp.toml rail_clamp_step rail_clamp_zap --corner tt,slow,fast` | tt | i_step_peak_ua 51.1, i_step_settled_ua 0.271, v_clamp_v 1.049 |
| same | slow | i_step_peak_ua 50.6, i_step_settled_ua 0.00095, v_clamp_v 1.124 |
| same | fast | i_step_peak_ua 65.8, i_step_settled_ua 15.9, v_clamp_v 0.988 |

The late VDD peak stays under our 1.32 V target with 0.57 V to spare, and the pad peaks equal
Release 1.2's (3.52 and 3.79 V). rail_clamp_step now runs from the switched supply of
board.inc with the decap block and VSS on its bond, so its step peak (51 to 66 uA) is not
comparable with the table above. It stays under 100 uA, and 10 us after the step the current is
the leakage again, so the clamp does not fire on the step.

The planted fault tests/faults/rail_clamp_trigger.patch was made again for the new drawing
with the same swap of the trigger rppd and MIM. Applied to a copy with the layout built again,
`signoff sim signoff/gimclamp.toml esd_pos --corner tt -j 1 --samples 0` read a pad peak of
9.26 V at 27 C and 9.03 V at 85 C, so esd_positive still fails under it.
