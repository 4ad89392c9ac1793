# gimclamp datasheet

gimclamp is a 2.4 GHz LNA input for IHP SG13G2 with its RF pad protected for 2 kV HBM. An
inductively degenerated cascode (M1 120 um, M2 168 um, both L = 0.13 um) runs at about 4.4 mA
from a 1:48 mirror of a 100 uA reference. Two waffle clamps of 105 islands each hold the pad to
the rails, and an RC-triggered rail clamp of 2000 um returns a positive zap from VDD to VSS.

Every figure below comes from the schematic: the hand-written SPICE of spice/ with the kit's
PSP, r3_cmc and MIM models, the estimated wiring of the front end as the kit's Rparasitic and
cparasitic, and lumped coil models. Nothing is drawn or extracted yet, and there is no
Verilog-A model yet. Each figure names the `signoff sim` run that made it, with the configuration
signoff/gimclamp.toml. `signoff run` in CI repeats every one of them.

## Operating conditions

| parameter | value |
|---|---|
| supply | 1.0 to 1.32 V |
| temperature | -20 to 85 C |
| band | 2.400 to 2.4835 GHz |
| reference current | 100 uA into IREF |
| corners | tt (1.2 V, 27 C), slow (ss, 1.0 V, -20 C, wcs passives), fast (ff, 1.32 V, 85 C, bcs passives) |

## RF performance

In-band figures are the worst over the band. Gain is from the source EMF to the mixer
replica's gate, less 6 dB.

| figure | limit | tt | slow | fast | run |
|---|---|---|---|---|---|
| gain (dB) | at least 10 | 15.74 | 14.60 | 14.53 | `sparam --corner X --samples 0` |
| gain, 30 mismatch samples (dB) | at least 10 | | 14.45 to 14.80 | | `sparam --corner slow` |
| S11 (dB) | -10 at tt, -8 | -21.1 | -20.4 | -14.4 | `sparam` |
| mu, 10 MHz to 20 GHz | at least 1 | 1.002 | 1.002 | 1.002 | `sparam` |
| noise figure, source at 290 K (dB) | 4.0 at tt, 5.0 | 1.43 | 1.26 | 1.70 | `noise` |
| transient gain at -40 dBm (dB) | at least 10 | 15.86 | 15.21 | 15.06 | `tran` |
| supply power (mW) | 7.5 at tt | 5.34 | 4.38 | 6.32 | `tran` |

![Gain, S11, noise figure and mu at the three corners](plots/rf_corners.png)

The plot is drawn by scripts/plots.sh from the sparam and noise runs of `signoff run`. The
floor of mu is set at low frequency, where the input is a nearly lossless capacitance and
mu is 1/|S22|, so the small margin there is not a sign of a resonance. The operating points at
each corner are in doc/runs/r6_operating_point.md, and the crossings of supply, temperature and
passives, where every row also holds, in doc/runs/crossings.md.

## Protection

The ESD benches stress the unpowered pad with 100 pF charged to 2 kV through 1500 ohm and
8.9 uH (10 ns rise). They have no supply, RF or IREF source.

| figure | limit | 27 C | 85 C | run |
|---|---|---|---|---|
| pad peak, +2 kV (V) | at most 5.0 | 3.59 | 3.83 | `esd_pos --corner tt` |
| pad peak, -2 kV (V) | at most 5.0 | 1.81 | 1.93 | `esd_neg --corner tt` |
| M1 gate-source peak, +2 kV (V) | our target 4.0 | 2.23 | 2.36 | `esd_pos` |
| M1 gate-source peak, -2 kV (V) | our target 4.0 | 1.02 | 0.99 | `esd_neg` |
| VDD peak, +2 kV (V) | none | 2.46 | 2.39 | `esd_pos` |

| figure | limit | value | run |
|---|---|---|---|
| pad clamp capacitance at 2.44 GHz, tt (fF) | at most 250 | 200.7 | `clampcap --corner tt` |
| waffle saving against a stripe clamp, tt (%) | stretch, at least 20 | -14.9 (missed) | `clampcap` |
| rail clamp current 10 us after a 1 us ramp, fast (uA) | at most 100 | 7.56 | `ramp --corner fast` |
| rail clamp surge during a 1 us ramp, fast (mA) | none | 58.3 | `ramp --corner fast` |

Note that the simulated pad peaks rest on one PSP device per drain island. The kit's junction
has no series resistance and no parasitic bipolar, so the peak follows the device count
(doc/runs/r1_split.md). In a positive zap clamp_n holds the whole pad peak from drain to source
with its gate off, above the process's BVDSS of 2.0 V for a 0.13 um device. clamp_n has
L = 0.5 um for that reason, but PSP models neither breakdown nor snapback, so only silicon can
show that the positive zap is safe.

The waffle clamp reads larger than the stripe clamp because the kit's NMOS card adds a gate-edge
fringe to every single-finger device, about 31 fF over 105 islands
(doc/failures/waffle_saving.md).

## Not yet available

- Drawn and extracted figures (Release 0.2).
- The Verilog-A model, its agreement with the transistors and its IIP3 (Release 1.0).
