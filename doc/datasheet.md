# gimclamp datasheet

gimclamp is a 2.4 GHz LNA input for IHP SG13G2 with its RF pad protected for 2 kV HBM. An
inductively degenerated cascode (M1 48 fingers of 2.5 um, M2 48 fingers of 3.5 um, both
L = 0.13 um and in the kit's RF mode) runs at about 4.4 mA from a 1:48 mirror of a 100 uA
reference. M2's gate sits on its own bypassed node. Two waffle clamps of 132 islands (528
devices of W = 0.30 um each) hold the pad to the rails. A rail clamp with a 50 ns trigger and a
2 us hold timer returns a positive zap from VDD to VSS through a 2000 um NMOS.

The core is drawn: clamp_n, clamp_p, the stripe comparison clamp, the rail clamp and lna_core
come from layout/gimclamp_core.tcl, pass DRC and LVS, and are simulated from Magic's extracted
netlists (capacitance only, RF transistors finger by finger). The bias block and the coils stay
as netlists, the coils as lumped models, and the wiring between blocks as the kit's
Rparasitic and cparasitic. Every figure below names its run. "Extracted" means the drawn blocks
from their extraction with bias and coils from their netlists, which signoff's tables word as
"met on the schematic" because those two blocks are not drawn. There is no Verilog-A model yet.

## Operating conditions

| parameter | value |
|---|---|
| supply | 1.0 to 1.32 V |
| temperature | -20 to 85 C |
| band | 2.400 to 2.4835 GHz |
| reference current | 100 uA into IREF |
| package | VDD bond 1 nH and 0.3 ohm, VSS bond 0.5 nH and 0.1 ohm |
| corners | tt (1.2 V, 27 C), slow (ss, 1.0 V, -20 C, wcs passives), fast (ff, 1.32 V, 85 C, bcs passives) |

A VSS bond of 2 nH or more gives the input a negative resistance near 0.6 GHz, so the package
must keep the VSS bond at 1 nH or less (doc/runs/v1_package_sweep.md).

## RF performance

In-band figures are the worst over the band. Gain is from the source EMF to the mixer
replica's gate, less 6 dB. All figures are extracted, from the whole `signoff run
signoff/gimclamp.toml` of this release unless the run column says otherwise.

| figure | limit | our target | tt | slow | fast | run |
|---|---|---|---|---|---|---|
| gain (dB) | at least 10 | 14 | 16.39 | 14.72 | 15.63 | sparam |
| gain, 30 mismatch samples (dB) | at least 10 | 14 | | 14.61 to 14.86 | | sparam, slow |
| S11 (dB) | -10 at tt, -8 | | -15.25 | -13.53 | -12.09 | sparam |
| mu, 10 MHz to 20 GHz | at least 1 | | 1.002 | 1.002 | 1.002 | sparam |
| mu, 100 MHz to 20 GHz (mu_rf_min) | none | 1.05 | 1.003 | 1.003 | 1.003 | sparam, V2 record (missed) |
| noise figure, source at 290 K (dB) | 4.0 at tt, 5.0 | 2.0 at tt, 2.5 | 1.49 | 1.34 | 1.74 | noise |
| transient gain at -40 dBm (dB) | at least 10 | | 16.68 | 15.50 | 16.14 | tran (`signoff sim`) |
| supply power (mW) | 7.5 at tt | | 5.34 | 4.38 | 6.32 | tran (`signoff sim`) |

The tran figures are from `signoff sim signoff/gimclamp.toml tran --corner tt -j 1` (and
`--corner slow`, `--corner fast`) with the deck on the KLU solver, extracted. Before KLU the run
at tt did not end within its 10 minutes; slow and fast read the same to 0.01 dB and 0.01 mW on
either solver (doc/failures/extracted_run_time.md).

mu_rf_min falls at 100 MHz, where the input is a nearly lossless capacitance and port 2 sees Cc
into the tank, so mu is about 1/|S22| whatever the amplifier does. Above 1 GHz the least mu is
1.03 to 1.09 (V1 record). Our target for it is missed and listed.

The noise figure rests on the gate resistance of the RF card. The kit's card does not divide
rgo by the finger count, so one 48-finger M1 in the schematic carries 42 ohm and the 48
extracted fingers about 2.4 ohm. On the schematic the noise figure at tt is 2.41 dB, above our
2.0 dB target, and 1.49 dB on the extracted core (doc/runs/v2_rf_mode.md). Only a measured
multi-finger RF device can settle which is right.

![Gain, S11, noise figure and mu at the three corners, Release 0.1 schematic](plots/rf_corners.png)

The RF plot was drawn by scripts/plots.sh from the Release 0.1 schematic run and has not been
redrawn on the extracted core.

## Protection

The ESD benches stress the unpowered pad with 100 pF charged to 2 kV through 1500 ohm and
8.9 uH (10 ns rise). They have no supply, RF or IREF source, and run 5 us. Figures at tt,
extracted, from `signoff sim signoff/gimclamp.toml esd_pos esd_neg --corner tt`.

| figure | limit | our target | 27 C | 85 C |
|---|---|---|---|---|
| pad peak, +2 kV (V) | at most 5.0 | | 3.45 | 3.66 |
| pad peak, -2 kV (V) | at most 5.0 | | 1.62 | 1.68 |
| M1 gate-source peak, +2 kV (V) | none | 4.0 | 2.29 | 2.42 |
| M1 gate-source peak, -2 kV (V) | none | 4.0 | 1.02 | 0.97 |
| VDD peak, +2 kV (V) | none | | 1.93 | 2.10 |
| VDD from 300 ns on, +2 kV (V) | none | 1.32 | 0.84 | 0.84 |

| figure | limit | value | run |
|---|---|---|---|
| pad clamp capacitance at 2.44 GHz, tt (fF) | at most 250 | 292.1 extracted (missed, see below), 242.5 with the drawn drain junction, 215.9 schematic | clampcap, V5 record |
| waffle saving against a stripe clamp, tt (%) | stretch, at least 20 | -22.1 extracted, -0.7 with the drawn junction (missed) | clampcap |
| rail clamp current 10 us after a 1 us ramp, fast (uA) | at most 100 | 7.64 | ramp |
| rail clamp surge during a 1 us ramp, fast (mA) | none | 0.06 | ramp, doc/runs/r5_ramp.md |
| clamp_n forward drop at 1.33 A, tt / slow / fast (V) | our 1.4 | 1.02 / 1.06 / 0.96 | signoff/gimclamp_clamp_n.toml |
| clamp_p forward drop at 1.33 A, tt / slow / fast (V) | our 1.4 | 1.04 / 1.06 / 0.99 | signoff/gimclamp_clamp_p.toml |
| rail clamp voltage at 1.33 A, tt / slow / fast (V) | our 1.6 | 1.38 / 1.49 / 1.32 | signoff/gimclamp_rail_clamp.toml |

Magic extracts each waffle island as four devices, as drawn, but gives each of them half of the
island's drain area, so the extracted drain junction is twice the drawn one. The
clamp_capacitance row is judged on that netlist and missed. With the drain shares of the drawn
geometry the same deck reads 242.5 fF, inside the limit (doc/runs/v5_clamp_extraction.md).

Note that the simulated pad peaks rest on PSP devices, whose junction has no series resistance
and no parasitic bipolar, so the peak follows the device count (doc/runs/r1_split.md). In a
positive zap clamp_n holds the whole pad peak from drain to source with its gate off, above
the process's BVDSS of 2.0 V for a 0.13 um device. clamp_n has L = 0.5 um for that reason, but
PSP models neither breakdown nor snapback, so only silicon can show that the positive zap is
safe. No current-density check was made on the clamps' metal.

The waffle clamp reads larger than the stripe clamp because the kit's NMOS card adds a gate-edge
fringe to each of its 528 single-finger devices (doc/failures/waffle_saving.md).

## Drawn blocks

| block | area (um2) | DRC | LVS | own row |
|---|---|---|---|---|
| clamp_n | 603.3 | clean | match | forward drop at 1.33 A |
| clamp_p | 275.9 | clean | match | forward drop at 1.33 A |
| clamp_n_stripe | 269.4 | clean | match | capacitance |
| rail_clamp | 33988 | clean | match | voltage at 1.33 A |
| lna_core | 326.9 | clean | match | transconductance at 4.8 mA |

![clamp_n](plots/layout_clamp_n.png)
![clamp_p](plots/layout_clamp_p.png)
![rail_clamp](plots/layout_rail_clamp.png)
![lna_core](plots/layout_lna_core.png)

The layout plots are drawn by scripts/plot_layout.py from build/gds.

## Not yet available

- The Verilog-A model, its agreement with the transistors and its IIP3 (Release 1.0).
