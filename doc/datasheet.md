# gimclamp datasheet

gimclamp is the receive input of a 2.4 GHz body-sensor radio on IHP SG13G2. It is an
inductively degenerated cascode LNA whose RF pad is protected for 2 kV HBM. M1 (48 fingers of
2.5 um) and the cascode M2 (48 fingers of 3.5 um) are both L = 0.13 um devices in the kit's RF
mode. They run at about 4.5 mA from a 1:48 mirror of a 100 uA reference, and M2's gate sits on
its own node (vcas), bypassed to VSSRF and held by a diode clamp in the bias block. The
degeneration coil, the core's body and the cascode bypass return to the board through their own
ground pin, VSSRF, bonded apart from VSS, and a clamp of its own protects that pin. Two waffle clamps hold the pad to VSS and VDD, clamp_n with 100
drain islands at L = 0.5 um and clamp_p with 132 at L = 0.36 um, each island four devices of
W = 0.30 um. A rail clamp with a 50 ns trigger and a 2 us hold timer returns a positive zap from
VDD to VSS through a 4000 um NMOS. Every segment of the zap path is drawn for the 2 kV zap. Every device is an sg13_lv
transistor or one of the kit's resistors and capacitors, and the coils are lumped models.

The core is drawn in Magic by layout/gimclamp_core.tcl: clamp_n, clamp_p, the stripe comparison
clamp, the rail clamp, the VSSRF clamp and lna_core. These blocks pass DRC and LVS and are simulated from their
extracted netlists (capacitance only, RF transistors finger by finger). The resistance of each
drawn zap path is worked from its drawn counts with the kit's typical values and sits in the
netlists as the kit's Rparasitic. The bias block and the coils stay netlists, and the undrawn
wiring between blocks is the kit's Rparasitic and cparasitic at estimated values.

We mark every figure with the netlist that made it:

- extracted: the six drawn blocks from their extraction, with bias and coils from their
  netlists. signoff's tables word such a run as "met on the schematic", because those two
  blocks are not drawn.
- schematic: every block from its netlist (`--schematic`).
- model: the Verilog-A model, fitted from block runs at the same corner.

Each figure names its run. The runs of this datasheet are recorded in the run record
"Release 1.3 runs", with their commands. The plots were drawn on the Release 1.1 core and are
marked so; `make plots` needs gnuplot, which was not run for Releases 1.2 and 1.3.

## Ports

| port | direction | description |
|---|---|---|
| RFIN | in | RF pad, 50 ohm source, idles at 0 V |
| RFOUT | out | AC-coupled output to the mixer's input devices |
| IREF | in | 100 uA from the chip's own reference, an on-chip net that is never bonded and has no zap path |
| VDD | supply | 1.0 to 1.32 V, floating during HBM stress |
| VSS | ground | substrate and return of every stress |
| VSSRF | ground | return of Ls, the core's body and the cascode bypass, bonded apart from VSS as two parallel bonds or a down-bond |

IREF has no clamp and no zap mode. It comes from the radio's own reference on the same die, so
no tester or cable can reach it, and the benches feed it from a current source with a parallel
resistance that stands for that reference. Nothing holds the bias unit's gate against a zap
into IREF, so a product that brings IREF to a pin must add clamps and zap rows for it first.

## Operating conditions

| parameter | value |
|---|---|
| supply | 1.0 to 1.32 V |
| temperature | -20 to 85 C |
| band | 2.400 to 2.4835 GHz |
| reference current | 100 uA into IREF |
| package | VDD bond 1 nH and 0.3 ohm, VSS bond 1 nH and 0.1 ohm, VSSRF 0.4 nH and 0.05 ohm |
| corners | tt (1.2 V, 27 C), slow (ss, 1.0 V, -20 C, wcs passives), fast (ff, 1.32 V, 85 C, bcs passives) |

The RF rows are shown at this package. The package bench holds the stability rows with each
bond at 0.5, 1 and 2 nH in turn and with VDD and VSS at 2 nH together, at every corner (run I).
VDD and VSS both at 3 nH are unstable, and VSSRF at 3 nH takes the gain to 7.7 dB at tt
(record "X3: the LNA on a real package", before the ground damping was added).

## RF performance

In-band figures are the worst over the band. Gain is from the source EMF to the mixer
replica's gate, less 6 dB. The noise figure refers the source to 290 K at every corner.

| figure | limit | our target | tt | slow | fast | netlist | run |
|---|---|---|---|---|---|---|---|
| gain (dB) | at least 10 | 14 | 15.52 | 14.01 | 13.91 | extracted | I |
| gain, 30 mismatch samples (dB) | at least 10 | 14 | | 13.76 to 14.30 | | extracted | I |
| S11 (dB) | -10 at tt, -8 | | -12.50 | -13.96 | -10.63 | extracted | I |
| mu, 10 MHz to 20 GHz | at least 1 | | 1.002 | 1.002 | 1.002 | extracted | I |
| least mu over the package cases | our row, at least 1 | | 1.002 | 1.002 | 1.002 | extracted | I |
| least mu above 1 GHz over the package cases | stretch | 1.05 | 1.017 | 1.034 | 1.005 | extracted | I |
| noise figure (dB) | 4.0 at tt, 5.0 | 2.0 at tt, 2.5 | 1.63 | 1.50 | 1.91 | extracted | I |
| M1 drain current (mA) | none | | 4.51 | 4.42 | 4.61 | extracted | I |
| mirror ratio, drawn 1:48 | none | | 48.3 | 47.8 | 49.0 | extracted | I |
| mu, 100 MHz to 20 GHz (mu_rf_min) | none | 1.05 | 1.003 | 1.003 | 1.003 | extracted | I |

![Gain and S11 at tt, slow and fast, extracted Release 1.1 core, run P](plots/rf_corners.png)

![Noise figure at tt, slow and fast, extracted Release 1.1 core, run P](plots/nf_corners.png)

![Stability mu from 10 MHz to 20 GHz at tt, slow and fast, extracted Release 1.1 core, run P](plots/mu_corners.png)

The least mu from 100 MHz (mu_rf_min, our target 1.05) falls at 100 MHz, where the input is a
nearly lossless capacitance and port 2 sees Cc into the tank, so mu is about 1/|S22| whatever
the amplifier does. Our target is missed and listed.

The ground damping from VSSRF to VSS (50 ohm) keeps every package case stable but shares a
little of the degeneration with the VSS bond, which costs about 0.3 dB of gain. Our 14 dB target
is therefore missed at fast and in part of the slow mismatch samples, and is listed.

The noise figure rests on the gate resistance of the RF card, which does not divide rgo by the
finger count. The extracted core carries M1 finger by finger, and M1's drawn gate access
(1.228 ohm, worked from the GDS counts) sits in series with it in the LNA netlist. Split finger
by finger, the schematic reads 1.54 dB at tt against 2.42 dB as one instance, so the gap between
schematic and extracted core follows the card's per-instance terms (record "X10: M1's drawn
gate access and the noise figure"). A measured multi-finger RF device would settle which form
of the card is right.

## Whole front end

The tran bench starts the whole front end from a supply ramp, lets the rail clamp release, and
then applies a 2.44 GHz tone of -40 dBm available. Power is taken before the tone.

| figure | limit | tt | slow | fast | netlist | run |
|---|---|---|---|---|---|---|
| transient gain at -40 dBm (dB) | at least 10 | 15.70 | 14.84 | 14.41 | extracted | I |
| supply power (mW) | 7.5 at tt | 5.50 | 4.50 | 6.26 | extracted | I |
| rail clamp peak current during power-up (mA) | none | 0.026 | 0.027 | 0.154 | extracted | I |

The tran deck runs on ngspice's KLU solver. With the default sparse solver the run at tt did
not end within its 10 minutes on the extracted core.

## Power-up

A fast power-up fires the rail clamp like a zap. The clamp then holds for its hold time and
lets go for good, because its trigger is blanked while the hold runs and for about a
microsecond after it. The power-up benches switch a charged board onto the chip with no bulk
capacitor (benches/board.inc, board_switched) and read the clamp over a 4 us window from 10 us
after the ramp's end. Each figure is the worst of the bench's cases.

| figure | limit | tt | slow | fast | netlist | run |
|---|---|---|---|---|---|---|
| rail clamp alone, 0.1, 2 and 10 ohm, ramps of 1 ns to 10 us: clamp current in the window (uA) | our row, at most 100 | 0.254 | 0.0009 | 15.08 | extracted | J |
| the same, VDD's dip in the window (mV) | our row, at most 20 | 8e-7 | 3e-7 | 2e-5 | extracted | J |
| the same, surge peak (mA) | none | 680 | 375 | 906 | extracted | J |
| the same, integral of I squared (A2us) | our row, at most 2 | 0.634 | 0.0086 | 1.106 | extracted | J |
| front end, 100 ns from 0.1 and 2 ohm: clamp current in the window (uA) | our row, at most 100 | 0.253 | 0.0008 | 15.07 | extracted | I |
| the same, VDD's dip in the window (mV) | our row, at most 20 | 1e-7 | 3e-8 | 4e-6 | extracted | I |
| the same, surge peak (mA) | none | 58.8 | 4.7 | 493 | extracted | I |
| the same, integral of I squared (A2us) | our row, at most 2 | 7e-5 | 2e-7 | 0.224 | extracted | I |

On Release 1.2 the same 100 ns ramp from 0.1 ohm refired the clamp every 1.01 us at 488 mA on
average, and the rail clamp alone refired after every ramp of 100 ns or less (run V). No ramp of
1 or 10 us fires the clamp. At the crossings of the specification's ranges (ff with wcs
passives at 85 C and 1.32 or 1.0 V, ss with bcs passives at -20 C) every case meets the rows,
and the largest integral of I squared is 1.647 A2us, on the rail clamp alone at ff with wcs
passives, 1.32 V, 1 ns from 0.1 ohm (run S). `make powerup` runs all twelve cases on the whole
front end at every corner. 35 of the 36 cases ended and met the rows. At fast the case of
0.1 ohm with a 1 ns ramp stopped with "timestep too small" at the clamp's release on the deck's
3 ns step, and ended when run alone at 2 ns (15.07 uA, 0.288 A2us, run W); it is listed.

A stiff power-up draws up to about 0.9 A through the rail clamp for its hold time, about twelve
times the 2 kV zap's integral of I squared (0.133 A2us). The hold can't be shortened, because
the HBM decay needs it, so the rail path is rated at a power-up budget of 2 A2us: the power-up
rows hold the benches to it, and esd_metal rates the rail clamp's drawn path at it
(esd_metal_rise_powerup). The VDD and VSS straps of the level above must carry the same budget
(see Integration).

## Protection

The ESD benches stress the unpowered chip with 100 pF charged to 2 kV through 1500 ohm and
8.9 uH (10 ns rise, 1.21 A into a short, the mild edge of the HBM standard). They have no
supply, RF or IREF source. The specification's zaps (RFIN against VSS) run 5 us, and the other
modes 3 us, past the rail clamp's 2.2 us hold. Every peak is taken from 1 ns on, and the first
nanosecond is printed apart. All figures are at tt and extracted, from run I.

| figure | limit | our target | 27 C | 85 C |
|---|---|---|---|---|
| pad peak, +2 kV (V) | at most 5.0 | 4.5 | 3.52 | 3.79 |
| pad peak, -2 kV (V) | at most 5.0 | 4.5 | 1.93 | 2.05 |
| M1 gate-source peak, both windows, +2 kV (V) | none | 4.0 | 2.04 | 2.10 |
| M1 gate-source peak, both windows, -2 kV (V) | none | 4.0 | 0.90 | 0.84 |
| clamp_n drain-source peak, +2 kV (V) | none | | 3.22 | 3.43 |
| VDD peak, +2 kV (V) | none | | 1.71 | 1.86 |
| VDD from 300 ns on, +2 kV (V) | none | 1.32 | 0.75 | 0.75 |

| zap at 85 C, 2 kV | own row | stressed pin (V) | M1 gate-source, both windows (V) | clamp_n (V) | clamp_p (V) |
|---|---|---|---|---|---|
| RFIN positive against VDD, VSS floating | at most 5.0 | 1.93 | 0.87 | 1.54 | 0.99 |
| RFIN negative against VDD, VSS floating | at most 5.0 | 3.93 | 0.85 | 0.97 | 3.56 |
| VDD positive against VSS, RFIN floating | at most 5.0 | 1.87 | 0.22 | 0.25 | 1.70 |
| VDD negative against VSS, RFIN floating | at most 5.0 | 1.70 | 0.41 | 0.82 | 0.85 |
| VSSRF positive against VSS, RFIN and VDD floating | at most 5.0, M1 at most 4.0 | 1.51 | 0.65 | 0.76 | 0.28 |
| VSSRF negative against VSS, RFIN and VDD floating | at most 5.0, M1 at most 4.0 | 1.44 | 1.14 | 0.24 | 0.33 |
| RFIN positive against VSSRF, VDD and VSS floating | at most 5.0, M1 at most 4.0 | 5.04, missed | 3.55 | 3.30 | 0.99 |
| RFIN negative against VSSRF, VDD and VSS floating | at most 5.0, M1 at most 4.0 | 3.57 | 1.68 | 0.97 | 2.16 |

The harsh edge of the standard (2 ns rise, 1.48 A into a short) comes from 100 pF at 2 kV
through 1311 ohm and 1.311 uH, which the bench hbm_calibration sizes by its own search and
checks (1.480 A, 2.00 ns). RFIN against VSS, tt, 85 C, extracted, run I:

| figure | limit | mild, +2 kV | harsh, +2 kV | mild, -2 kV | harsh, -2 kV |
|---|---|---|---|---|---|
| pad peak (V) | at most 5.0, our row at the harsh edge | 3.79 | 4.29 | 2.05 | 2.31 |
| M1 gate-source, both windows (V) | our row, at most 4.0 at the harsh edge | 2.10 | 2.83 | 0.84 | 0.87 |
| M1 gate-drain (V) | none | 2.10 | 2.83 | 0.64 | 0.71 |
| cascode drain-source (V) | none | 1.43 | 2.05 | 0.15 | 0.17 |
| clamp_n drain-source (V) | none | 3.43 | 3.84 | 0.97 | 0.97 |
| clamp_p drain-source (V) | none | 0.99 | 1.00 | 1.68 | 1.85 |

At the harsh edge the zap of RFIN against VSSRF reads 5.77 V at RFIN and 4.24 V on M1's
gate-source, and clamp_p holds 4.01 V in the negative zap against VDD (record "Z5: zaps at the
harsh edge of the HBM waveform", Release 1.2's rail clamp). No row reads those modes at the
harsh edge, and they are listed.

The positive zap of RFIN against VSSRF runs the whole positive pad path and then the VSSRF
clamp's forward drop of about 1 V, and misses our 5.0 V by 41 mV (listed). The VSSRF clamp is
drawn and walked by esd_metal (22.1 K at 2 kV, record "Y1: VSSRF clamp").

![Pad and VDD under +2 kV and -2 kV HBM at tt and 85 C, extracted Release 1.1 core, run P with deck copies](plots/esd_zaps.png)

The waveforms are drawn by scripts/plot_esd.tcl, which runs copies of the two decks that
signoff wrote at 85 C with a wrdata line added, and checks that each copy repeats signoff's pad
peak to 10 mV.

With every drawn path at the kit's high-end contact, via and sheet values, the pad peaks at
85 C are 4.18 V and 2.54 V (run K).

### Zap path

| path | drawn, typical (mohm) | drawn, high-end (mohm) |
|---|---|---|
| clamp_n drain, PAD to the islands | 358 | 620 |
| clamp_n source, ring to VSS | 141 | 217 |
| clamp_p drain | 273 | 472 |
| clamp_p source, ring to VDD | 123 | 195 |
| rail clamp drain band | 16 | 29 |
| rail clamp source band | 16 | 29 |
| VSSRF clamp drain path, band to the fingers | 108 | not run |
| VSSRF clamp body tap path, tap row to the VSS band | 55 | not run |

| block | worst line | 2 kV (K) | 4 kV (K) | worst cut | 2 kV (K) | 4 kV (K) |
|---|---|---|---|---|---|---|
| clamp_n | Metal1 source lines, 0.52 um | 58.7 | 318.2 | drain contact, 13.3 mA | 57.7 | 230.7 |
| clamp_p | Metal1 source lines, 0.48 um | 54.5 | 289.4 | drain contact, 10.1 mA | 33.1 | 132.4 |
| rail_clamp | Metal1 drain columns, 0.26 um | 5.4 | 22.1 | Via2 on the drain | 0.1 | 0.3 |
| vssrf_clamp | Metal1 drain columns, 0.26 um | 22.1 | 99.2 | Via2 on the drain | 8.2 | 32.8 |

At the power-up budget of 2 A2us the rail clamp's worst line, its Metal1 drain columns, rises
92.1 K (our row, at most 100 K). Every segment is taken adiabatic there, which errs high for a
surge of a microsecond or two.

These come from esd_metal in run I. Before it walks a block, esd_metal reads the pin shapes
from the same GDS and stops if they differ from the exit its walk assumes: each pad clamp's rail
pin on all four sides of its Metal5 ring and its PAD pin on the whole plate, and one pin on the
whole of each TopMetal1 band of the rail clamp and the VSSRF clamp. A metal line's rise is adiabatic, with its resistivity
rising at the kit's 3.53e-3/K. A contact or via sheds its heat into the metal above and below
within a few ns, so its rise is taken as quasi-static at the peak current. The VSSRF clamp's
figures are from the record "Y1: VSSRF clamp" on the same drawing. Our target is 100 K
at 2 kV. The kit gives no pulse rating, and its DC limits (process specification, section 2.15)
are printed as a factor only. At 4 kV the pad clamps' source lines and drain contacts exceed
100 K, which is no requirement of this IP. A cut is held at ambient at both ends, which is
optimistic for a contact on the device's own hot drain, and its height includes the metal
below, which overstates a via's rise 1.6 to 1.9 times.

## Integration

The level above is not drawn, so each hand-off of the zap path to it is given here. The least
width is the strap at which its metal rises 100 K in esd_metal's adiabatic model at the kit's
typical sheet resistance, carrying its share of the zap (run T). The join is what the netlist's
path resistance assumes and where the pins are drawn.

| hand-off | metal | least width at 2 kV (um) | at 4 kV (um) | join | a feed from one end adds |
|---|---|---|---|---|---|
| bond pad to the clamp_n plate | TopMetal1 | 2.4 | 4.8 | one whole edge (17.78 um) | |
| bond pad to the clamp_p plate | TopMetal1 | 2.4 | 4.8 | one whole edge (16.80 um) | |
| VSS to the clamp_n ring, a strap on each side | Metal5 | 2.7 | 5.4 | all four sides | |
| VSS bus up to the four straps of clamp_n | Metal5 | 10.7 | 21.5 | | |
| VDD to the clamp_p ring, a strap on each side | Metal5 | 2.9 | 5.7 | all four sides | |
| VDD bus up to the four straps of clamp_p | Metal5 | 10.7 | 21.5 | | |
| VDD to the rail clamp band | TopMetal1 | 2.4, 9.3 at the power-up budget | 4.8 | along the band (207 um) | 79 mohm |
| VSS to the rail clamp band | TopMetal1 | 2.4, 9.3 at the power-up budget | 4.8 | along the band (212 um) | 86 mohm |
| VSSRF to the VSSRF clamp band | TopMetal1 | 2.4 | 4.8 | along the band (211 um) | 217 mohm |
| VSS to the VSSRF clamp band | TopMetal1 | 2.4 | 4.8 | along the band (211 um) | 282 mohm |

The pad wiring and the VDD and VSS buses between the pad clamps and the rail clamp (estimated at
0.25, 0.25 and 0.3 ohm in the front end) set most of the positive zap's drop. esd_pos at tt,
85 C with all three at the same value (run U, Release 1.2's rail clamp, whose esd_pos figures
the present clamp repeats):

| each (ohm) | sum (ohm) | pad peak, mild edge (V) | pad peak, harsh edge (V) |
|---|---|---|---|
| 0.1 | 0.30 | 3.07 | 3.40 |
| 0.25 | 0.75 | 3.72 | 4.20 |
| 0.5 | 1.50 | 4.79 | 5.52 |

The pad peak rises 1.43 V per ohm of the sum at the mild edge and 1.76 V per ohm at the harsh
edge. To keep the pad under 5.0 V the three together may total about 1.65 ohm at the mild edge
and 1.20 ohm at the harsh edge.

### Capacitance and clamps

| figure | limit | tt | slow | fast | netlist | run |
|---|---|---|---|---|---|---|
| pad clamp capacitance at 2.44 GHz (fF) | at most 250 at tt | 283.7 | | | extracted, missed | I |
| the same with the drawn drain junction (fF) | our row, at most 250 | 241.0 | | | extracted, drawn junction | I |
| waffle saving against a stripe clamp (%) | stretch, at least 20 at tt | -35.3 | | | extracted, missed | I |
| stripe clamp alone (fF) | own row, at most 250 | 103.5 | 104.0 | 105.1 | extracted | J |
| rail clamp current 10 us after a 1 us ramp (uA) | at most 100 at fast | | | 15.06 | extracted | I |
| rail clamp surge during a 1 us ramp (mA) | none | | | 0.145 | extracted | I |
| clamp_n forward drop at 1.33 A (V) | own row, at most 1.4 | 1.03 | 1.07 | 0.97 | extracted | J |
| clamp_p forward drop at 1.33 A (V) | own row, at most 1.4 | 1.04 | 1.06 | 0.99 | extracted | J |
| rail clamp voltage at 1.33 A (V) | own row, at most 1.6 | 1.05 | 1.12 | 0.99 | extracted | J |
| lna_core transconductance at 4.8 mA (mS) | own row, at least 30 | 37.1 | 36.8 | 35.1 | extracted | J |
| VSSRF clamp forward drop at 1.33 A, worst polarity (V) | own row, at most 1.2 | | 1.078 | | extracted | J |
| VSSRF clamp capacitance at 2.44 GHz, 0 V (fF) | own row, at most 1000 | 979.3 | | | extracted | J |

![Forward I-V of clamp_n and clamp_p at tt, slow and fast, extracted, run P, with the model at tt](plots/clamp_iv.png)

Magic extracts each waffle island as four devices, as drawn, but gives each of them half of the
island's drain area, so the extracted drain junction is twice the drawn one. The
clamp_capacitance row is judged on that netlist and missed. Our own row
clamp_capacitance_drawn_junction stands in for it in every `signoff run`: the bench
clampcap_drawn measures the drawn islands of both waffles on the built GDS, sets every
pad-side ad and pd of the extracted clamps to that share (a scale of 0.500 on both), and runs
the clampcap deck on them. The waffle saving is split into its parts in the run record "X8:
where the waffle saving goes on the extracted clamps" (run L). The wiring rated for the zap
costs the waffle 18.4 fF against the stripe.

The clamp I-V plot also draws the model bench's tables at tt: the model's clamps and the
extracted clamps, both through the pad wiring, so those curves lie right of the clamps' own
forward sweeps. The plot is of Release 1.1, when the model still carried the pad wiring of
Release 1.0. Since Release 1.2 the model reads its pad and clamp resistances from a block run
of the pad subcircuit, and its +2 kV pad peak reads 3.46 V at tt (model bench, run I).

Note that the simulated pad peaks rest on PSP devices, whose junction has no series resistance
and no parasitic bipolar, so the peak follows the device count (run record "R1: pad clamp
forward drop against device count"). In a positive zap clamp_n holds 3.43 V from drain to
source at 85 C with its gate off, and in the negative zap against VDD clamp_p holds 3.56 V,
both above the process's breakdown figures for 0.13 um devices. PSP models neither breakdown
nor snapback, so only silicon can show that these zaps are safe.

## Model

The Verilog-A model (model/gimclamp_front_end.va, compiled by OpenVAF) holds the pad wiring
and both pad clamps, the input match with the coils' substrate branches, the core, the output
tank, the cascode gate with its bias clamp, the supply decap, and the VSSRF return with its
damping and its clamp's capacitance. The core is its admittance matrix at 2.44 GHz plus a
channel current in the gate-source and drain-source voltages to fourth order and drain and
gate charges to third order, all returning through Ls. The model bench fits every parameter at
each corner from runs of the blocks alone (lna_core with the bias block, the pad subcircuit,
the rail clamp, the coils, and the kit's capacitors and resistors at the design's sizes) and
compares it with the whole front end on transistors in the sparam bench's circuit.

| figure | limit | tt | slow | fast | netlist | run |
|---|---|---|---|---|---|---|
| model gain less transistor gain at 2.44 GHz, magnitude (dB) | at most 0.5 | 0.060 | 0.079 | 0.037 | model against extracted | I |
| model gain at 2.44 GHz (dB) | our row, at least 10 | 15.77 | 15.00 | 14.42 | model | I |
| model IIP3 at 2.44 GHz, replica load (dBm) | stretch, at least -12 at tt | -8.11 | | | model | I |

The transistor front end's IIP3 was run at tt on the design before the package retune
(`make two_tone`): -8.04 dBm with the replica and -5.40 dBm into 50 kohm at reltol 1e-4,
against -8.08 and -5.33 dBm in the model on the same design. The same run at a tenth of reltol
reads -9.82 dBm, so the transistor figure is known to within about 2 dB and the tolerance check
is listed. Its input P1dB is -19.0 dBm (`make p1db`, same design, four levels). Both are in the
record "X4: distortion of the model and of the transistors".

## Drawn blocks

| block | area (um2) | DRC | LVS | own row | verdict of run J |
|---|---|---|---|---|---|
| clamp_n | 607.1 | clean | match | forward drop at 1.33 A, planted layout fault waffle_drain_row | SIGNOFF PASS |
| clamp_p | 582.6 | clean | match | forward drop at 1.33 A | SIGNOFF PASS |
| clamp_n_stripe | 186.1 | clean | match | capacitance alone | SIGNOFF PASS |
| rail_clamp | 33988 | clean | match | voltage at 1.33 A | SIGNOFF PASS |
| lna_core | 326.9 | clean | match | transconductance at 4.8 mA | SIGNOFF PASS |
| vssrf_clamp | 2955.4 | clean | match | forward drop at 1.33 A both ways, capacitance | SIGNOFF PASS |

The rows of these configurations are our own, and each one passed at tt, slow and fast.

![clamp_n](plots/layout_clamp_n.png)
![clamp_p](plots/layout_clamp_p.png)
![clamp_n_stripe](plots/layout_clamp_n_stripe.png)
![rail_clamp](plots/layout_rail_clamp.png)
![lna_core](plots/layout_lna_core.png)

The layout plots are of Release 1.1 and are drawn by scripts/plot_layout.py from the GDS that `make layout` writes.

## No logic

gimclamp holds no logic. The rail clamp's NAND driver is part of its analog trigger, drawn and
simulated as transistors with the rest of the clamp, and there is no RTL, clock or digital
state anywhere in the IP. The specification's checks for logic therefore do not apply. There
is no OpenROAD flow, no Icarus reset test and no planted logic fault, because each of them needs
a logic design to act on. The planted faults are three patches to circuits (rail_clamp_trigger,
which must fail esd_positive; tank_capacitor_size, which the model does not follow, so it must
fail model_agreement; bias_mirror_width, which the model follows, so it must fail model_gain
on the model and gain on the transistors) and three to the layout (waffle_drain_row, caught by
LVS of clamp_n; half_drain_vias, which LVS passes and esd_path_resistance must catch; and
clamp_n_source_mesh, clamp_n's source lines at 0.36 um, which LVS and esd_path_resistance pass
and esd_metal_rise must catch).

## Unmet and open items

Every item below is listed in signoff/pending with its reason.

- clamp_capacitance (tool): signoff's extracted netlist carries Magic's doubled waffle drain
  junction, so the pad reads 283.7 fF against 250 fF. The drawn junction gives 241.0 fF.
- esd_rfin_vssrf_pos: RFIN zapped +2 kV against VSSRF peaks at 5.04 V at 85 C against our
  5.0 V, because it stacks the positive pad path and the VSSRF clamp.
- clamp_n_breakdown and clamp_p_breakdown: clamp_n holds 3.43 V at the mild edge and 3.84 V at
  the harsh edge, and clamp_p 3.56 V and 4.01 V, from drain to source at 85 C in the zaps named
  above, and PSP shows neither breakdown nor snapback.
- esd_rfin_vssrf_harsh: at the harsh edge RFIN against VSSRF reads 5.77 V at RFIN and 4.24 V on
  M1's gate-source.
- waffle_saving (stretch): -35.3% at tt, -14.1% with the drawn junction.
- mu_rf_min and package_mu_rf_min: our own target of 1.05 is missed (1.003 from 100 MHz, 1.005
  to 1.034 above 1 GHz over the package cases).
- gain_target_14db: our 14 dB target is missed at fast and in part of the slow mismatch
  samples, the cost of the ground damping.
- vssrf_substrate: the substrate resistance between the VSSRF and VSS tap rings is not in the
  netlist.
- two_tone_tolerance: the transistor two-tone run disagrees with itself at a tenth of reltol.

## Runs

The commands are in the run record "Release 1.3 runs".

| run | what | netlist |
|---|---|---|
| I | CI's `signoff run signoff/gimclamp.toml`, every row of the front end at its corners | extracted, and the model against it |
| J | CI's `signoff run` of each drawn block's own configuration | extracted |
| K | `make x2`, the pad zaps with the kit's high-end path values, Release 1.1 | extracted |
| L | `make x8`, the split of the waffle saving, Release 1.1 | extracted |
| P | `make plots` (scripts/plots.sh) on the Release 1.1 core, which drew every plot | extracted |
| S | `make z1_crossings`, the power-up benches at the crossings of the specification's ranges | extracted |
| T | `tclsh scripts/z3_handoff.tcl -powerup_i2t 2e-6`, the hand-off widths from the built GDS | drawn metal, typical values |
| U | `make z3`, esd_pos and esd_pos_harsh at tt, 85 C with the pad wiring and buses at 0.1, 0.25 and 0.5 ohm, Release 1.2's rail clamp | extracted |
| V | the power-up benches on Release 1.2's rail clamp, before the fix | extracted |
| W | `make powerup`, the power-up grid on the whole front end | extracted |
