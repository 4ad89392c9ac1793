# gimclamp datasheet

gimclamp is the receive input of a 2.4 GHz body-sensor radio on IHP SG13G2. It is an
inductively degenerated cascode LNA whose RF pad is protected for 2 kV HBM. M1 (48 fingers of
2.5 um) and the cascode M2 (48 fingers of 3.5 um) are both L = 0.13 um devices in the kit's RF
mode. They run at about 4.4 mA from a 1:48 mirror of a 100 uA reference, and M2's gate sits on
its own bypassed node (vcas). Two waffle clamps of 132 drain islands, each island four devices
of W = 0.30 um, hold the pad to VSS and VDD. A rail clamp with a 50 ns trigger and a 2 us hold
timer returns a positive zap from VDD to VSS through a 2000 um NMOS. Every device is an sg13_lv
transistor or one of the kit's resistors and capacitors, and the coils are lumped models.

The core is drawn in Magic by layout/gimclamp_core.tcl: clamp_n, clamp_p, the stripe comparison
clamp, the rail clamp and lna_core. These blocks pass DRC and LVS and are simulated from their
extracted netlists (capacitance only, RF transistors finger by finger). The bias block and the
coils stay netlists, and the wiring between blocks is the kit's Rparasitic and cparasitic.

We mark every figure with the netlist that made it:

- extracted: the five drawn blocks from their extraction, with bias and coils from their
  netlists. signoff's tables word such a run as "met on the schematic", because those two
  blocks are not drawn.
- schematic: every block from its netlist (`--schematic`).
- model: the Verilog-A model. Its bench has not run yet, so no model figure is given.

Each figure names its run. The runs of this datasheet are recorded in the run record
"Datasheet runs of Release 1.0", with their commands and every figure they printed.

## Ports

| port | direction | description |
|---|---|---|
| RFIN | in | RF pad, 50 ohm source, idles at 0 V |
| RFOUT | out | AC-coupled output to the mixer's input devices |
| IREF | in | 100 uA reference current |
| VDD | supply | 1.0 to 1.32 V, floating during HBM stress |
| VSS | ground | substrate and return of every stress |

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
must keep the VSS bond at 1 nH or less (run record "V1: stability on the package model").

## RF performance

In-band figures are the worst over the band. Gain is from the source EMF to the mixer
replica's gate, less 6 dB. The noise figure refers the source to 290 K at every corner.

| figure | limit | our target | tt | slow | fast | netlist | run |
|---|---|---|---|---|---|---|---|
| gain (dB) | at least 10 | 14 | 16.39 | 14.72 | 15.63 | extracted | A |
| gain, 30 mismatch samples (dB) | at least 10 | 14 | | 14.61 to 14.86 | | extracted | E |
| M1 drain current, 30 mismatch samples (mA) | none | | | 4.10 to 4.60 | | extracted | E |
| S11 (dB) | -10 at tt, -8 | | -15.25 | -13.53 | -12.09 | extracted | A |
| mu, 10 MHz to 20 GHz | at least 1 | | 1.002 | 1.002 | 1.002 | extracted | A |
| mu, 100 MHz to 20 GHz (mu_rf_min) | none | 1.05 | 1.003 | 1.003 | 1.003 | extracted | A |
| noise figure (dB) | 4.0 at tt, 5.0 | 2.0 at tt, 2.5 | 1.49 | 1.34 | 1.74 | extracted | A |
| M1 drain current (mA) | none | | 4.40 | 4.30 | 4.73 | extracted | A |
| mirror ratio, drawn 1:48 | none | | 47.1 | 46.5 | 50.2 | extracted | A |

![Gain and S11 at tt, slow and fast, extracted core, run A](plots/rf_corners.png)

![Noise figure at tt, slow and fast, extracted core, run A](plots/nf_corners.png)

![Stability mu from 10 MHz to 20 GHz at tt, slow and fast, extracted core, run A](plots/mu_corners.png)

mu_rf_min falls at 100 MHz, where the input is a nearly lossless capacitance and port 2 sees Cc
into the tank, so mu is about 1/|S22| whatever the amplifier does. From 1 to 10 GHz mu stays at
1.08 or more, and its least value above 1 GHz is 1.04 to 1.05, at the 20 GHz end of the sweep.
Our target of 1.05 is missed and listed.

The noise figure rests on the gate resistance of the RF card. The kit's card does not divide
rgo by the finger count, so one 48-finger M1 in the schematic carries 42 ohm and the 48
extracted fingers about 2.4 ohm. On the schematic the noise figure at tt is 2.41 dB, above our
2.0 dB target (run record "V2: the LNA core in RF mode"). Only a measured multi-finger RF device
can settle which is right.

## Whole front end

The tran bench starts the whole front end from a supply ramp, lets the rail clamp release, and
then applies a 2.44 GHz tone of -40 dBm available. Power is taken before the tone.

| figure | limit | tt | slow | fast | netlist | run |
|---|---|---|---|---|---|---|
| transient gain at -40 dBm (dB) | at least 10 | 16.68 | 15.50 | 16.15 | extracted | B |
| supply power (mW) | 7.5 at tt | 5.34 | 4.38 | 6.32 | extracted | B |
| rail clamp peak current during power-up (mA) | none | 0.026 | 0.032 | 0.060 | extracted | B |

The tran deck runs on ngspice's KLU solver. With the default sparse solver the run at tt did
not end within its 10 minutes on the extracted core.

## Protection

The ESD benches stress the unpowered pad with 100 pF charged to 2 kV through 1500 ohm and
8.9 uH (10 ns rise). They have no supply, RF or IREF source, and run 5 us. All figures are at
tt and extracted.

| figure | limit | our target | 27 C | 85 C | run |
|---|---|---|---|---|---|
| pad peak, +2 kV (V) | at most 5.0 | | 3.45 | 3.66 | C |
| pad peak, -2 kV (V) | at most 5.0 | | 1.62 | 1.68 | C |
| M1 gate-source peak, +2 kV (V) | none | 4.0 | 2.29 | 2.42 | C |
| M1 gate-source peak, -2 kV (V) | none | 4.0 | 1.02 | 0.97 | C |
| VDD peak, +2 kV (V) | none | | 1.93 | 2.10 | C |
| VDD from 300 ns on, +2 kV (V) | none | 1.32 | 0.84 | 0.84 | C |

![Pad and VDD under +2 kV and -2 kV HBM at tt and 85 C, extracted core, run C with deck copies](plots/esd_zaps.png)

The waveforms are drawn by scripts/plot_esd.tcl, which runs copies of the two decks that signoff
wrote for run C at 85 C with a wrdata line added, and checks that each copy repeats signoff's
pad peak to 10 mV.

| figure | limit | tt | slow | fast | netlist | run |
|---|---|---|---|---|---|---|
| pad clamp capacitance at 2.44 GHz (fF) | at most 250 at tt | 292.1 | | | extracted, missed | D |
| waffle saving against a stripe clamp (%) | stretch, at least 20 at tt | -22.1 | | | extracted, missed | D |
| stripe clamp alone (fF) | own row, at most 250 | 135.2 | 135.9 | 137.7 | extracted | G |
| rail clamp current 10 us after a 1 us ramp (uA) | at most 100 at fast | | | 7.64 | extracted | D |
| rail clamp surge during a 1 us ramp (mA) | none | | | 0.06 | extracted | D |
| clamp_n forward drop at 1.33 A (V) | own row, at most 1.4 | 1.02 | 1.06 | 0.96 | extracted | F, G |
| clamp_p forward drop at 1.33 A (V) | own row, at most 1.4 | 1.04 | 1.06 | 0.99 | extracted | F, G |
| rail clamp voltage at 1.33 A (V) | own row, at most 1.6 | 1.38 | 1.49 | 1.32 | extracted | G |
| lna_core transconductance at 4.8 mA (mS) | own row, at least 30 | 37.1 | 36.8 | 35.1 | extracted | G |

![Forward I-V of clamp_n and clamp_p at tt, slow and fast, extracted, run F, with the model at tt, run H](plots/clamp_iv.png)

Magic extracts each waffle island as four devices, as drawn, but gives each of them half of the
island's drain area, so the extracted drain junction is twice the drawn one. The
clamp_capacitance row is judged on that netlist and missed. With the drain shares of the drawn
geometry the same deck reads 242.5 fF, inside the limit, and the schematic reads 215.9 fF (run
record "V5: extracted pad clamps against the drawn islands"). Our own row
clamp_capacitance_drawn_junction stands in for it in every `signoff run`: the bench
clampcap_drawn takes signoff's extracted netlist, halves the pad-side area and perimeter of each
clamp device to the drawn quarter island, and runs the clampcap deck on it (242.48 fF at tt,
`signoff sim signoff/gimclamp.toml clampcap_drawn --corner tt`).

The clamp I-V plot also draws the model bench's tables at tt (run H): the model's clamps and the
extracted clamps, both through the pad wiring, so those curves lie right of the clamps' own
forward sweeps. At 1.33 A the model and the extracted clamps agree within 4 mV at every corner
(record "Model agreement").

Note that the simulated pad peaks rest on PSP devices, whose junction has no series resistance
and no parasitic bipolar, so the peak follows the device count (run record "R1: pad clamp
forward drop against device count"). In a positive zap clamp_n holds the whole pad peak from
drain to source with its gate off, above the process's BVDSS of 2.0 V for a 0.13 um device.
clamp_n has L = 0.5 um for that reason, but PSP models neither breakdown nor snapback, so only
silicon can show that the positive zap is safe. No current-density check was made on the
clamps' metal.

## Model

The Verilog-A model (model/gimclamp_front_end.va, compiled by OpenVAF) holds the pad wiring
and both pad clamps, the input match, the core as its admittance matrix at 2.44 GHz with a
cubic term and drain noise, the output tank and the supply decap. The model bench fits it at
each corner from runs of the blocks alone (lna_core with the bias block, both pad clamps, the
rail clamp, the coil, and kit capacitors and resistors at the design's sizes) and compares it
with the whole front end on transistors. Figures are from `signoff sim signoff/gimclamp.toml
model --corner tt,slow,fast -j 2 --samples 0` (record "Model agreement").

| figure | limit | tt | slow | fast | netlist | run |
|---|---|---|---|---|---|---|
| model gain less transistor gain at 2.44 GHz, magnitude (dB) | at most 0.5 | 0.040 | 0.062 | 0.014 | model against extracted | model bench |
| model gain at 2.44 GHz (dB) | | 16.74 | 15.65 | 16.13 | model | model bench |
| transistor gain at 2.44 GHz (dB) | | 16.70 | 15.58 | 16.11 | extracted | model bench |
| model noise figure, worst in band (dB) | | 1.54 | 1.42 | 1.76 | model | model bench |
| model S11, worst in band (dB) | | -15.18 | -13.52 | -12.06 | model | model bench |
| model IIP3 at 2.44 GHz (dBm) | stretch, at least -12 at tt | -10.35 | -9.38 | -8.15 | model | model bench |

The IIP3 is set by the mixer replica's input pair. The model has no compression in M2 or in
the tank, so its IIP3 is an upper bound for the transistors, and no two-tone run of the
transistors was made. The model's pad peaks under both zaps agree with the extracted core
within 16 mV at every corner (record "Model agreement").

## Drawn blocks

| block | area (um2) | DRC | LVS | own row | verdict of run G |
|---|---|---|---|---|---|
| clamp_n | 603.3 | clean | match | forward drop at 1.33 A, planted layout fault waffle_drain_row | SIGNOFF PASS |
| clamp_p | 275.9 | clean | match | forward drop at 1.33 A | SIGNOFF PASS |
| clamp_n_stripe | 269.4 | clean | match | capacitance alone | SIGNOFF PASS |
| rail_clamp | 33988 | clean | match | voltage at 1.33 A | SIGNOFF PASS |
| lna_core | 326.9 | clean | match | transconductance at 4.8 mA | SIGNOFF PASS |

The rows of these configurations are our own, and each one passed at tt, slow and fast.

![clamp_n](plots/layout_clamp_n.png)
![clamp_p](plots/layout_clamp_p.png)
![clamp_n_stripe](plots/layout_clamp_n_stripe.png)
![rail_clamp](plots/layout_rail_clamp.png)
![lna_core](plots/layout_lna_core.png)

The layout plots are drawn by scripts/plot_layout.py from the GDS that `make layout` writes.

## No logic

gimclamp holds no logic. The rail clamp's NAND driver is part of its analog trigger, drawn and
simulated as transistors with the rest of the clamp, and there is no RTL, clock or digital
state anywhere in the IP. The specification's checks for logic therefore do not apply. There
is no OpenROAD flow, no Icarus reset test and no planted logic fault, because each of them needs
a logic design to act on. The planted faults are two patches to circuits (rail_clamp_trigger,
which must fail esd_positive, and tank_capacitor_size, which the model does not follow, so it
must fail model_agreement) and one to the layout (waffle_drain_row, caught by LVS of clamp_n).

## Unmet and open items

Every item below is listed in signoff/pending with its reason.

- clamp_capacitance (tool): signoff's extracted netlist carries Magic's doubled waffle drain
  junction, so the pad reads 292.1 fF against 250 fF. The drawn junction gives 242.5 fF.
- clamp_n_breakdown: clamp_n holds 3.45 V (27 C) and 3.66 V (85 C) from drain to source in a
  positive zap, above the 2.0 V BVDSS, and PSP shows neither breakdown nor snapback. No budget
  brings the peak under 2.0 V, so only silicon can settle it.
- waffle_saving (stretch): -22.1% at tt. The kit's card adds its outer gate fringe to each
  of the 528 single-finger devices, which outweighs the junction saving.
- mu_rf_min: our own target of 1.05 is missed at every corner (1.003), for the reason given
  under RF performance.
- vss_bond_stability: a VSS bond of 2 nH or more makes the input unstable near 0.6 GHz. Every
  row holds at the stated package and with VSS bonds up to 1 nH.
- nf_gate_resistance: our noise and gain targets hold on the extracted core only, because the
  schematic's single 48-finger M1 carries 42 ohm of gate resistance.
- mirror_unit_triode: the bias unit's M2 runs in triode at tt and fast, so the mirror ratio
  moves from 46.5 to 50.2 over the corners.
- esd_current_density: no current-density or fusing check was run on the pad clamps' or the
  rail clamp's metal under the 1.33 A zap.

## Runs

| run | command | netlist |
|---|---|---|
| A | `signoff sim signoff/gimclamp.toml sparam noise -j 2 --samples 0` | extracted |
| B | `signoff sim signoff/gimclamp.toml tran -j 2 --samples 0` | extracted |
| C | `signoff sim signoff/gimclamp.toml esd_pos esd_neg --corner tt --at temp=27` and `--at temp=85`, `-j 2 --samples 0` | extracted |
| D | `signoff sim signoff/gimclamp.toml clampcap ramp -j 1 --samples 0` | extracted |
| E | `signoff sim signoff/gimclamp.toml sparam --corner slow --samples 30 -j 2` | extracted |
| F | `signoff sim signoff/gimclamp_clamp_n.toml clamp_n_forward -j 2` and the same for clamp_p | extracted |
| G | `signoff run` of each block's own configuration (signoff/gimclamp_clamp_n.toml and the rest), `-j 1` | extracted |
| H | `signoff sim signoff/gimclamp.toml model --corner tt,slow,fast -j 2 --samples 0` | model against extracted |

Run C was made on the esd_pos deck with a 1 Tohm node shunt. The deck now has 1 Gohm, and
copies of the decks that signoff wrote read 3.4484 and 3.6643 V on it, the same to 1 mV.

Without `--corner`, each run covers the corners that its rows name. `make plots` repeats runs A,
C (85 C), and F and redraws every plot.
