# Z1: power-up of the rail clamp

The rail clamp (spice/gimclamp_rail_clamp.spice) fires from a 50 ns RC trigger and holds for
about 2 us through its hold timer. Since Release 1.3 a PMOS ties the trigger to VDD while the
hold runs and for about a microsecond after it, because the clamp's own release steps VDD up
within nanoseconds and the free trigger took that step for a new zap (failure note "Rail clamp
refired on its own release"). A fast power-up still fires the clamp once, and the clamp then
lets go for good.

## Testbenches

Both benches switch a charged board onto the chip with no bulk capacitor. The switched supply
of benches/board.inc (board_switched) is a source resistance followed by the package bonds of
board.inc, with VSS and VSSRF returned through their own bonds. The chip's decap is its own
block (spice/gimclamp_decap.spice), which the LNA and the rail clamp's benches share.

| bench | deck | circuit | cases | configuration |
|---|---|---|---|---|
| rail_clamp_powerup | benches/rail_clamp_powerup.sp | rail clamp alone with the decap block | 0.1, 2 and 10 ohm, each with ramps of 1 ns, 100 ns, 1 us and 10 us | signoff/gimclamp_rail_clamp.toml |
| powerup | benches/powerup.sp | whole front end | 100 ns ramp from 0.1 and 2 ohm; all twelve cases with `--at grid=1` | signoff/gimclamp.toml |

Each case runs to 14 us after the end of its ramp, and the deck loops over the cases with
alter. The figures are read from the saved vectors:

| figure | meaning | our row |
|---|---|---|
| i_late_ua | largest clamp current from 10 us after the ramp's end to 4 us later | at most 100 uA |
| vdd_dip_mv | VDD's lowest value in that window below its highest, which is the settled value | at most 20 mV |
| i_surge_peak_ma | largest clamp current of the whole run | printed |
| i2t_a2us | integral of the clamp current squared over the whole run | at most 2 A2us |

The decks hold the step to 2 ns. The Release 1.2 runs, the rail clamp alone at the corners
and at the crossings, and the front end's grid at fast below ran with the 5 ns step of the
first version, which stopped two front-end cases at fast with "timestep too small" during the
hold.

Each figure is the worst of the cases. A case that stops before the end of its window prints
an error, and then the deck prints no figure, so the rows fail. The rail clamp's current is
read from a 0 V source in series with it in rail_clamp_powerup, and from the VDD bus resistor
of the front end in powerup, as in the ramp bench.

## Release 1.2, before the fix

The rail clamp of Release 1.2 (commit 157d57e) with the decap block and the bonds of board.inc,
`signoff sim signoff/gimclamp_rail_clamp.toml rail_clamp_powerup --corner fast -j 1 --samples 0`,
extracted rail clamp, 85 C, 1.32 V. It took 328 s.

| source | ramp | current 10 to 14 us after (mA) | VDD dip in the window (mV) | peak (mA) | I2t over 14 us (A2us) |
|---|---|---|---|---|---|
| 0.1 ohm | 1 ns | 906.6 | 426 | 906.6 | 11.36 |
| 0.1 ohm | 100 ns | 906.6 | 426 | 906.7 | 11.35 |
| 2 ohm | 1 ns | 287.1 | 619 | 287.2 | 1.140 |
| 2 ohm | 100 ns | 287.1 | 619 | 287.1 | 1.140 |
| 10 ohm | 1 ns | 80.8 | 723 | 80.8 | 0.090 |
| 10 ohm | 100 ns | 80.8 | 722 | 80.8 | 0.090 |
| every source | 1 us and 10 us | 0.015 | 0 | 0.16 or less | 0 |

Every ramp of 100 ns or less kept the clamp refiring to the end of the run, whatever the
source. The ramps of 1 and 10 us did not fire it.

The whole front end of Release 1.2, 100 ns ramp, fast, 85 C, 1.32 V, extracted core:
`signoff sim signoff/gimclamp.toml powerup --corner fast -j 1 --samples 0` on a copy of the
project with the Release 1.2 rail clamp and the new benches. ngspice stopped with "timestep
too small" in both cases (at 10.11 us from 0.1 ohm and at 5.22 us from 2 ohm), so the bench
printed no figure. We ran the same deck by hand in ngspice with the waveform written out to
read the refires up to the stop:

| source | refire period (us) | mean clamp current (mA) | VDD (V) | peak (mA) | I2t up to the stop (A2us) |
|---|---|---|---|---|---|
| 0.1 ohm | 1.013 | 488, 2 to 6 us | 0.98 to 1.40, 2 to 6 us | 1037 | 2.40 |
| 2 ohm | 1.28 | 226, 2 to 5.22 us | 0.76 to 1.27, 2 to 5.22 us | 229 | 0.264 |

These agree with the figures of the review of Release 1.1 (refires every 1.02 us and 488 mA
from 0.1 ohm, 229 mA from 2 ohm).

## Release 1.3

### Rail clamp alone

`signoff run signoff/gimclamp_rail_clamp.toml -j 1` ended SIGNOFF PASS: DRC, LVS, extraction,
and rail_clamp_voltage and the three power-up rows at tt, slow and fast, on the extracted rail
clamp with the 2 ns step. It took 1522 s, most of it in rail_clamp_powerup. signoff notes that
the decap block's MIMs and rsil are in no layout, since the decap is not drawn.

| corner | i_late_ua (uA) | vdd_dip_mv (mV) | i_surge_peak_ma (mA) | i2t_a2us (A2us) |
|---|---|---|---|---|
| tt, 1.2 V, 27 C | 0.254 | 8.4e-7 | 680.3 | 0.634 |
| slow, 1.0 V, -20 C | 0.00088 | 2.5e-7 | 375.4 | 0.0086 |
| fast, 1.32 V, 85 C | 15.08 | 2.3e-5 | 906.4 | 1.106 |

The earlier run with the 5 ns step, `signoff sim signoff/gimclamp_rail_clamp.toml
rail_clamp_powerup --corner tt,slow,fast -j 1 --samples 0` (554 s), gave the same figures
within 2%, and its cases are listed below.

The current 10 us after every ramp is the clamp's leakage, the same as after the
specification's 1 us ramp, and VDD is flat in the window. The cases that still fire the clamp,
with their peak current and I2t (A2us) from the 5 ns run:

| source | ramp | tt | slow | fast |
|---|---|---|---|---|
| 0.1 ohm | 1 ns | 681 mA, 0.646 | 376 mA, 0.0086 | 907 mA, 1.110 |
| 0.1 ohm | 100 ns | 89 mA, 0.00016 | no firing (5.5 mA) | 907 mA, 0.464 |
| 2 ohm | 1 ns | 221 mA, 0.0028 | 134 mA, 0.0015 | 287 mA, 0.058 |
| 2 ohm | 100 ns | 39 mA, 0.00003 | no firing (4.6 mA) | 287 mA, 0.097 |
| 10 ohm | 1 ns | 63 mA, 0.00032 | 38 mA, 0.00015 | 81 mA, 0.011 |
| 10 ohm | 100 ns | 14 mA | no firing (3.0 mA) | 81 mA, 0.011 |

No ramp of 1 us or 10 us fires the clamp at any corner (peak 0.16 mA or less).

### Whole front end

`signoff sim signoff/gimclamp.toml powerup --corner fast,tt,slow -j 1 --samples 0`, extracted
core, 100 ns ramp, 2 ns step. It took 1166 s of CPU (about 440 s at fast, 360 s at tt and
345 s at slow), so the bench adds about 19.5 CPU-minutes to CI. With the 5 ns step of the first
runs the same figures came to within 0.1% in 557 s.

To keep CI's budget the front end's step was then set to 3 ns and the rail clamp alone's back to
5 ns, each run on an otherwise idle machine with `-j 1 --samples 0`:

| bench | step | tt and slow (CPU s) | fast (CPU s) | fast figures |
|---|---|---|---|---|
| powerup | 2 ns | | 416 | 15.066 uA, 493.33 mA, 0.2244 A2us |
| powerup | 3 ns | 474 | 291 | 15.066 uA, 493.33 mA, 0.2243 A2us |
| powerup | 4 ns | | 240 | 15.066 uA, 493.33 mA, 0.2243 A2us |
| rail_clamp_powerup | 5 ns | 544 for all three corners | | 15.083 uA, 906.6 mA, 1.110 A2us |

At 3 ns tt and slow read 0.253 and 0.00077 uA, 58.4 and 4.7 mA, as with 2 ns. The two benches
add about 765 s and 544 s, 21.8 CPU-minutes in all, to CI. 3 ns keeps a margin to the 5 ns step
that stopped two cases.

| corner | source | clamp current 10 to 14 us after (uA) | VDD dip (mV) | settled VDD (V) | peak (mA) | I2t (A2us) |
|---|---|---|---|---|---|---|
| tt | 0.1 ohm | 0.253 | 4.2e-8 | 1.198 | 58.8 | 7.0e-5 |
| tt | 2 ohm | 0.252 | 1.3e-7 | 1.190 | 28.8 | 1.7e-5 |
| slow | 0.1 ohm | 0.00076 | 7.3e-9 | 0.998 | 4.7 | 1.9e-7 |
| slow | 2 ohm | 0.00076 | 3.4e-8 | 0.990 | 3.0 | 8.0e-8 |
| fast | 0.1 ohm | 15.07 | 7.5e-7 | 1.318 | 493.3 | 0.224 |
| fast | 2 ohm | 14.99 | 3.5e-6 | 1.309 | 228.9 | 0.066 |

At fast the clamp fires once from either source and lets go for good, where Release 1.2
refired every 1.0 to 1.3 us. At tt and slow the clamp conducts only briefly during the ramp
(58.8 and 4.7 mA at most from 0.1 ohm). The settled VDD sits below the supply by the
LNA's current through the source and bonds.

## Surge energy

A clamp that fires on a stiff power-up takes its energy from the supply, not from 100 pF. The
2 kV zap's integral of I squared is 0.133 A2us. The largest power-up figure at the three
corners is 1.106 A2us (rail clamp alone, fast, 1 ns from 0.1 ohm), and the crossings below
reach 1.647 A2us (ff with wcs passives). The event can't be bounded under the zap's figure
without shortening the hold, which the HBM decay needs (record of the rail clamp hold, V3). We therefore rate the rail path
at a power-up budget of 2 A2us, about 15 times the zap, and the rows rail_clamp_powerup_i2t and
powerup_i2t hold the benches to it.

esd_metal gives the rail clamp's own drawn path 5.4 K of adiabatic rise under the 2 kV zap.
Scaled by the integral of I squared, 2 A2us gives about 81 K, under the 100 K target, and the
estimate is pessimistic because a 1 to 2 us pulse is not adiabatic for thin metal. The VDD and
VSS buses of the level above are not drawn and must be rated at the same budget.

## Crossings

`tclsh scripts/z1_crossings.tcl` (`make z1_crossings`) takes the decks of a `signoff sim` run
at fast and at slow again with the kit's resistor and capacitor sections of the other extreme,
and at fast also at 1.0 V, and runs them in ngspice. Extracted rail clamp and core. The first
run of the script left the second `.param vdd` line of signoff's deck at 1.32 V, so its 1.0 V
case repeated the 1.32 V one; the script now changes every such line, and that case was run
again by hand from the corrected deck. The front end's rows come from the decks of the 2 ns CI
run above (fast and slow), with the same edits made by hand and run in ngspice, because the
script's own run of the front end also stopped on the 5 ns step.

| bench | crossing | i_late_ua (uA) | vdd_dip_mv (mV) | i_surge_peak_ma (mA) | i2t_a2us (A2us) |
|---|---|---|---|---|---|
| rail_clamp_powerup | ff, wcs passives, 1.32 V, 85 C | 15.10 | 1.4e-4 | 906.7 | 1.647 |
| rail_clamp_powerup | ff, wcs passives, 1.0 V, 85 C | 12.40 | 4.8e-5 | 525.6 | 0.542 |
| rail_clamp_powerup | ss, bcs passives, 1.0 V, -20 C | 0.00079 | 7.8e-8 | 374.6 | 0.0059 |
| powerup | ff, wcs passives, 1.32 V, 85 C | 15.08 | 2.2e-5 | 493.3 | 0.265 |
| powerup | ff, wcs passives, 1.0 V, 85 C | 12.38 | 8.6e-6 | 181.2 | 0.0011 |
| powerup | ss, bcs passives, 1.0 V, -20 C | 0.00076 | 9.6e-9 | 0.40 | 2.0e-9 |

Every case meets the power-up rows. The wcs passives lengthen the hold timer under the strong
ff clamp, and the largest integral of I squared of every run, 1.647 A2us, is the
1 ns ramp from 0.1 ohm at ff with wcs passives and 1.32 V. With bcs passives the ss clamp fires
only on the 1 ns ramps, and the hold still lets go. On the front end the 100 ns ramp fires the
clamp once at ff from either source and not at all at ss with bcs passives.

## Full grid on the whole front end

`make powerup` runs all twelve cases on the whole front end at tt, slow and fast, as the bench
powerup_grid of scripts/recorded_runs.toml with `--at grid=1`, because twelve cases take longer
than the 20 minutes that CI allows the powerup bench. It was run on commit a87495b, with the
deck's 3 ns step, as `signoff sim scripts/recorded_runs.toml powerup_grid --corner tt,slow,fast
--at grid=1 --samples 0 -j 3`, extracted core, beside a CI run: 88.9 CPU-minutes for the three
corners. 35 of the 36 cases ran to the end of their window. At fast the case of 0.1 ohm with a
1 ns ramp stopped with "timestep too small" at 1.186 us (node xsupply.supply_wire, the VDD
bond), at the clamp's release, so the run printed no figure at fast. That case was run again
alone in ngspice from the same deck with its lists cut to it and a 2 ns step, and ended.

| corner | worst clamp current 10 to 14 us after (uA) | worst VDD dip (mV) | largest peak (mA) | largest I2t (A2us) | case of the largest I2t |
|---|---|---|---|---|---|
| tt | 0.2531 | 3.9e-7 | 406.2 | 0.105 | 0.1 ohm, 1 ns |
| slow | 0.00085 | 2.5e-7 | 250.0 | 0.0043 | 0.1 ohm, 1 ns |
| fast, 11 cases at 3 ns | 15.07 | 1.4e-5 | 231.7 | 0.066 | 2 ohm, 100 ns |
| fast, 0.1 ohm and 1 ns alone at 2 ns | 15.07 | 8.6e-7 | 493.6 | 0.288 | |

No case refires, and every case that ended meets the power-up rows. The ramps of 1 and 10 us
draw at most 0.16 mA. The fast case of 0.1 ohm and 100 ns reads 493.3 mA and 0.224 A2us, as in
CI. The estimated VDD and VSS buses of the front end (0.25 and 0.3 ohm) lie in series with the
clamp, so its surge is lower than on the rail clamp alone (493 against 907 mA from 0.1 ohm).
The stop at 3 ns comes at the release of a 0.5 A clamp through a 1 nH bond. The whole grid
was not run again at 2 ns, and it stays listed in signoff/pending.

## Not run

- CI's whole run of signoff/gimclamp.toml. The power-up rows there were run with `signoff sim`
  one bench at a time, as listed above.
- `signoff run signoff/gimclamp.toml --only faults`. The trigger fault was checked with
  `signoff sim` of esd_pos on a patched copy (record of the rail clamp hold, V3).
- After the decap moved into its own block, the model bench and sparam ran at tt (model gain
  error 0.060 dB, model gain 15.77 dB, mu 1.002, as in Release 1.2), and esd_pos,
  esd_vdd_vss_pos, esd_vdd_vss_neg, ramp and powerup ran as listed. noise, tran, package,
  clampcap, esd_neg and the other zap decks were not run again. They include the LNA as before
  and get the decap block as a library cell of the configuration, and its devices are the LNA's
  former ones.
- make r1, make two_tone and make p1db, whose cell lists now carry the decap block.
- No tcltest covers the window and worst-case code of the two power-up decks. A stopped case
  is caught by the deck itself, which then prints no figure.
