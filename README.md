# gimclamp

gimclamp is the receive input of a 2.4 GHz body-sensor radio on IHP SG13G2: an inductively
degenerated cascode LNA whose RF pad is protected for 2 kV HBM by two waffle MOS clamps and an
RC-triggered rail clamp. Every device is an sg13_lv transistor or one of the kit's resistors and
capacitors, and the coils are lumped models. It runs from 1.0 to 1.32 V and from -20 to 85 C over
2.400 to 2.4835 GHz. The degeneration coil returns to the board through a ground pin of its own,
VSSRF, so the LNA stays stable with the bond wires of a QFN package.

The pad clamps are drawn as waffles, where a gate ring surrounds each drain island, so the same
conducting width carries less drain area than a stripe. Each island is the crossing of two
0.30 um active strips inside a square poly ring whose corners lie over field oxide, as the
kit's rules require. Every ring side is one device of W = 0.30 um. clamp_n has 100 islands
(400 devices, L = 0.5 um) and clamp_p 132 islands (528 devices, L = 0.36 um), and each
schematic is one kit line with m and the island's own junction shares. The forward drop under
a zap and the pad capacitance then follow the drawn device count.

Every segment of the zap path is drawn for the 2 kV zap. Each drain island climbs through one
contact and one Via1, 2 x 2 vias at Via2 to Via4 and one TopVia1 into a TopMetal1 plate over
the clamp, which is its PAD pin. The sources join a Metal1 mesh that ends on all four sides in
a ring climbing to Metal5, and that ring is the clamp's VSS or VDD pin on all four sides. The
rail clamp's 4000 um NMOS reaches TopMetal1 bands along its whole row. Its trigger is blanked
while its hold runs and for about a microsecond after it, so a fast power-up fires it once and
its own release can't fire it again. VSSRF has its own clamp to VSS, an
NMOS and a PMOS of 400 um each back to back, whose pins are its whole TopMetal1 bands. Extraction is capacitance only, so
the resistance of each drawn path is worked from its counts with the kit's values and sits in
the netlist as the kit's Rparasitic, and the bench esd_metal checks both the metal's heating
and those values against the built GDS.

## Block diagram

```
 VDD ───────┬───────────────────┬──────────────────┬──────────────────────┐
            │                   │                  │                      │
       clamp_p (waffle)    rail_clamp         gate clamp p       load coil ∥ tank MIM ∥ Rq
            │              trigger, hold,          │                      │
 RFIN ──────┼───── Cin ── Lg ───┼──────────────── M1 gate        M2 cascode (gate on vcas) ── Cc ── Rout ── RFOUT
            │              NAND, wide NMOS         │                      │
       clamp_n (waffle)         │             gate clamp n        M1 source ── Ls ── VSSRF
            │                   │                  │
 VSS ───────┴───────────────────┴──────────────────┘     vcas: VDD ── rppd ── vcas ── MIM ── VSSRF, held by the bias clamp
                                                          bias: IREF ── M2 unit (gate on vcas) over M1 unit ── Rb ── M1 gate
 VSSRF, own bond: Ls return, core body, n gate clamp; vssrf_clamp and 50 ohm damping to VSS
```

| block | file | drawn | contents |
|---|---|---|---|
| clamp_n | spice/gimclamp_clamp_n.spice | yes | waffle NMOS, 100 islands, 400 devices of 0.30 um, L 0.5 um, pad to VSS |
| clamp_p | spice/gimclamp_clamp_p.spice | yes | waffle PMOS, 132 islands, 528 devices of 0.30 um, L 0.36 um, pad to VDD |
| clamp_n_stripe | spice/gimclamp_clamp_n_stripe.spice | yes | stripe NMOS of equal width, for comparison only |
| rail_clamp | spice/gimclamp_rail_clamp.spice | yes | 50 ns rppd and cap_cmim trigger, 2 us hold timer, trigger blanking through the hold and about 1 us after, NAND driver, 4000 um NMOS |
| lna_core | spice/gimclamp_lna_core.spice | yes | M1 input device and M2 cascode, both in the kit's RF mode (rfmode=1) |
| vssrf_clamp | spice/gimclamp_vssrf_clamp.spice | yes | NMOS and PMOS of 200 fingers of 2 um each, back to back from VSSRF to VSS |
| bias | spice/gimclamp_bias.spice | no | a unit of M2 over a unit of M1, fed by IREF, with an RF bypass and a three-diode clamp on vcas |
| decap | spice/gimclamp_decap.spice | no | supply decap, 2.4 pF bare and 38 pF behind 6 ohm, shared by the LNA and the rail clamp's benches |
| coil | spice/gimclamp_coil.spice | model | lumped coil whose loss follows frequency (skin-effect ladder, substrate shunt), Q set at 2.44 GHz |
| pad | spice/gimclamp_pad.spice | level above | pad wiring, each clamp's drawn drain and source path resistance and both pad clamps, shared by the front end and clampcap |
| lna | spice/gimclamp_lna.spice | level above | Cin, Lg, gate clamps, Rb, M1's drawn gate access, core, Ls, cascode gate feed, tank with Rq, Cc, Rout, decap, ground damping |
| front_end | spice/gimclamp_front_end.spice | top | pad, rail clamp and VSSRF clamp with their drawn path resistances, LNA and bias, with the wiring between blocks as Rparasitic and cparasitic |

## Ports

| port | direction | description |
|---|---|---|
| RFIN | in | RF pad, 50 ohm source, idles at 0 V |
| RFOUT | out | AC-coupled output to the mixer's input devices |
| IREF | in | 100 uA from the chip's own reference, an on-chip net that is never bonded and has no zap path |
| VDD | supply | 1.0 to 1.32 V, floating during HBM stress |
| VSS | ground | substrate and return of every stress |
| VSSRF | ground | return of the degeneration coil, the core's body and the cascode bypass, bonded apart from VSS (two parallel bonds or a down-bond) |

The powered benches assume a package of 1 nH and 0.3 ohm on the VDD bond, 1 nH and 0.1 ohm on
the VSS bond, and 0.4 nH and 0.05 ohm on VSSRF (benches/board.inc). The package bench sweeps each
bond over 0.5, 1 and 2 nH with the others at their stated values, then the VDD and VSS bonds at
2 nH together, and the least mu stays 1.002 at every corner. The RF rows are shown with VSSRF
at 0.3 to 0.5 nH only. At 3 nH on VSSRF the gain falls to 7.7 dB at tt, and VDD and VSS both at
3 nH make the LNA unstable (record "X3: the LNA on a real package"), so VSSRF must be two
parallel bonds or a down-bond.

## Results

Every figure below is from the extracted core: the six drawn blocks from their Magic
extraction, with the bias block and the coils from their netlists and every zap path's
resistance worked from the drawing. It is at tt unless the figure says otherwise, and comes
from CI's `signoff run signoff/gimclamp.toml` (run record "Release 1.3 runs"). The datasheet
has the corners.

| figure | limit | value |
|---|---|---|
| gain, EMF to replica gate less 6 dB, worst in band | at least 10 dB | 15.52 dB (13.91 dB at fast) |
| gain over 30 mismatch samples at slow | at least 10 dB | 13.76 to 14.30 dB |
| noise figure, worst in band | at most 4.0 dB | 1.63 dB |
| S11, worst in band | at most -10 dB | -12.50 dB |
| stability mu, 10 MHz to 20 GHz, stated package | at least 1 | 1.002 |
| least mu over the package cases, every corner | our row, at least 1 | 1.002 |
| least mu above 1 GHz over the package cases (stretch) | our target 1.05 | 1.005 at fast, missed |
| whole front end from power-up, gain at -40 dBm | at least 10 dB | 15.70 dB |
| supply power at 1.2 V | at most 7.5 mW | 5.50 mW |
| pad clamp capacitance at 2.44 GHz | at most 250 fF | 283.7 fF on signoff's netlist, missed ('tool:' row); 241.0 fF with the drawn drain junction, our stand-in row |
| pad peak, +2 kV HBM, 27 and 85 C | at most 5.0 V | 3.52 V, 3.79 V |
| pad peak, -2 kV HBM, 27 and 85 C | at most 5.0 V | 1.93 V, 2.05 V |
| rail clamp current 10 us after a 1 us ramp, fast | at most 100 uA | 15.06 uA |
| worst zap path rise at 2 kV, any segment of clamp_n, clamp_p, rail_clamp and vssrf_clamp | our row, at most 100 K | 58.7 K |
| zap path resistance in the netlist against the drawing | our row, within 10% | 0.31% |
| model gain against the transistors, worst corner | at most 0.5 dB | 0.079 dB (slow) |
| model gain, every corner | our row, at least 10 dB | 14.42 dB at worst (fast) |
| waffle saving against stripe (stretch) | at least 20% | -35.3%, missed (-14.1% with the drawn junction) |
| model IIP3 (stretch) | at least -12 dBm | -8.11 dBm |
| rail clamp current 10 to 14 us after a 100 ns ramp from 0.1 and 2 ohm, no bulk, every corner | our row, at most 100 uA | 15.07 uA at fast |
| VDD's dip in that window, every corner | our row, at most 20 mV | under 0.001 mV |
| integral of I squared of that power-up, every corner | our row, at most 2 A2us | 0.224 A2us at fast |
| rail path rise at the 2 A2us power-up budget | our row, at most 100 K | 92.1 K |
| pad peak at the harsh edge (2 ns, 1.48 A into a short), +2 and -2 kV, 85 C | our row, at most 5.0 V | 4.29 V, 2.31 V |
| M1 gate-source at the harsh edge, +2 and -2 kV, 85 C | our row, at most 4.0 V | 2.83 V, 0.87 V |

A qualification zaps every pin against each supply, so more benches stress the unpowered
chip beyond the specification's RFIN against VSS. Each has our own row of at most 5.0 V on the
stressed pin at tt and 85 C, and the VSSRF zaps hold M1's gate-source at most our 4.0 V.

| zap, 2 kV HBM, tt, 85 C | stressed pin peak | M1 gate-source, both windows |
|---|---|---|
| RFIN positive against VSS, VDD floating (esd_pos) | 3.79 V | 2.10 V |
| RFIN negative against VSS, VDD floating (esd_neg) | 2.05 V | 0.84 V |
| RFIN positive against VDD, VSS floating (esd_rfin_vdd_pos) | 1.93 V | 0.87 V |
| RFIN negative against VDD, VSS floating (esd_rfin_vdd_neg) | 3.93 V | 0.85 V |
| VDD positive against VSS, RFIN floating (esd_vdd_vss_pos) | 1.87 V | 0.22 V |
| VDD negative against VSS, RFIN floating (esd_vdd_vss_neg) | 1.70 V | 0.41 V |
| VSSRF positive against VSS (esd_vssrf_vss_pos) | 1.51 V | 0.65 V |
| VSSRF negative against VSS (esd_vssrf_vss_neg) | 1.44 V | 1.14 V |
| RFIN positive against VSSRF, VDD and VSS floating (esd_rfin_vssrf_pos) | 5.04 V, missed | 3.55 V |
| RFIN negative against VSSRF, VDD and VSS floating (esd_rfin_vssrf_neg) | 3.57 V | 1.68 V |

The positive zap of RFIN against VSSRF runs the whole positive pad path and then the VSSRF
clamp's forward drop, and misses our 5.0 V by 41 mV. It is listed in signoff/pending with the
levers left, the rail clamp's width and the bus budgets of the level above.

The clamp capacitance is missed on signoff's extracted netlist because Magic doubles the
waffle's drain junction, and it stands in signoff/pending as a 'tool:' row. Our stand-in,
clampcap_drawn, measures the drawn islands on the built GDS in the same run and sets every
pad-side junction of the extracted clamps to that share. In a positive zap clamp_n holds
3.43 V from drain to source, and in the negative zap against VDD clamp_p holds 3.56 V, both
above the process's breakdown figures for short devices. PSP shows neither breakdown nor
snapback, so only silicon can settle these two, and both are listed. With the kit's high-end
contact, via and sheet values on every drawn path the pad peaks at 85 C are 4.18 V and 2.54 V
(`make x2`, run record "X2: pad peaks with the drawn paths at the kit's high-end values").
At the harsh edge of the HBM standard clamp_n holds 3.84 V and clamp_p 4.01 V, and RFIN
zapped against VSSRF reaches 5.77 V (run record "Z5: zaps at the harsh edge of the HBM
waveform"). Every open item is listed in signoff/pending.

The rail clamp alone runs a power-up grid in its own configuration: sources of 0.1, 2 and 10 ohm
with no bulk capacitor and ramps of 1 ns, 100 ns, 1 us and 10 us, at every corner. A stiff
power-up fires it for its whole hold, up to about 0.9 A, so the rail path is rated at a power-up
budget of 2 A2us, which the power-up rows and esd_metal hold (run record "Z1: power-up of the
rail clamp"). The datasheet's integration table gives the least width and join of every hand-off
to the level above, and what the pad wiring and the buses may spend.

## Use

The project needs ngspice 45, tclsh 8.6 with tcltest, GNU make, Magic, KLayout with its Python
module (PYTHON_EXE, /opt/eda/bin/python3 by default), OpenVAF, the IHP SG13G2 kit under PDK_ROOT
and `signoff`, the sign-off command of the chip machine, which runs DRC, LVS, extraction and
every bench. Only a last line of `SIGNOFF PASS` from `signoff run` is a
sign-off. `SIGNOFF OPEN` means that every failing item is on the list of open items in
signoff/pending, and `SIGNOFF FAIL` or `SIGNOFF ERROR` fails CI.

```
make             # builds the layout and the model, runs every bench at typical and the mismatch run at slow, prints every table
make test        # CI's command: the Tcl tests, make layout, signoff run on every configuration
```

`make` prints every bench's table whatever its rows read, and fails only when a bench can't
run. On a fresh clone of Release 1.2 it took 4509 s with JOBS=3 on 8 cores while a CI run
shared the machine (run record "Release 1.2 runs", run M). It was not timed on Release 1.3,
which adds the power-up and harsh-edge benches. `make test` took 2065 s on 8 cores and 171.8
CPU-minutes (run record "Release 1.3 runs").

`make layout` must run once before any `signoff sim`, because the benches simulate the drawn
blocks from build/gds. On a fresh machine, `bash .ci/run` installs what is missing and then
runs `make test`. That command runs the Tcl measurement tests, draws the core (GDS under
build/gds), runs `signoff run` on every configuration in signoff/ (one of kind analog for each
drawn block, then signoff/gimclamp.toml with the whole front end) and prints the open items.

Outside CI, `make r1` repeats the clamp split run of the design review, `make crossings` the
runs at the crossings of supply, temperature and passives, `make x2` the pad zaps with the
kit's high-end path values, `make x3` the package sweep to 3 nH, `make x8` the split of the
waffle saving, `make two_tone` the two-tone run of the front end on transistors and `make p1db`
its input compression point. `make powerup` runs the power-up grid on the whole front end,
`make z1_crossings` the power-up benches at the crossings of the specification's ranges, and
`make z3` the bus budget of the positive zap. `make plots` reruns the sparam,
noise, ESD and clamp forward benches on the extracted core and draws every PNG in doc/plots.
It needs gnuplot with its pngcairo terminal (Debian's gnuplot-nox), which CI does not install,
and KLayout's Python module for the layout plots.

The specification's checks for logic (an OpenROAD flow, a reset test, a planted logic fault)
do not apply, because gimclamp holds no logic. The rail clamp's NAND driver is part of its
analog trigger and is simulated as transistors.

CI also runs six planted faults, each a patch to a copy under tests/faults:

| fault | slip | must fail |
|---|---|---|
| rail_clamp_trigger | trigger resistor and capacitor of the rail clamp swapped, in the schematic and the drawn cell | esd_positive |
| tank_capacitor_size | tank capacitor drawn 28.3 um square in place of 23.8 um | model_agreement, because the model is fitted from block runs |
| waffle_drain_row | a drain row of clamp_n drawn without its vias | LVS of clamp_n |
| half_drain_vias | the waffle drain stacks drawn with two vias a level in place of four, which LVS passes | esd_path_resistance, because the drawn drain paths then differ from the pad subcircuit by 15.8% |
| clamp_n_source_mesh | clamp_n's Metal1 source mesh lines drawn 0.36 um wide in place of 0.52 um, which LVS and the path resistance pass | esd_metal_rise, because the most loaded line then rises about 135 K |
| bias_mirror_width | the bias unit's M1 typed 25 um wide in place of 2.5 um, so the core runs at a tenth of its current | model_gain on the model, which is fitted with the bias block, and gain on the transistors, as two entries |

## Layout

layout/gimclamp_core.tcl draws the core in Magic from the kit's device generators and plain
rectangles. It sources one file a part: layout/waffle.tcl (clamp_n and clamp_p by one waffle
procedure, and the stripe clamp), layout/rail_clamp.tcl, layout/vssrf_clamp.tcl and layout/lna_core.tcl.
scripts/gds_extblock.py adds the EXTBlock layer round each rppd body, which Magic leaves out.
The kit forbids GatPoly bends over Activ (Gat.f) and contacts on GatPoly over Activ (Cnt.j), so
the waffle rings turn their corners over field oxide and merge into one poly plate contacted
round the array.

The drain island's 0.44 um hole takes one contact, and a Metal1 pad wide enough for a second
Via1 would lie over the gate ring and near the source lines, which added 26 fF to clamp_n in a
trial. Each island therefore keeps one contact and one Via1, and these set most of the drain
path's 358 mohm (clamp_n) and 273 mohm (clamp_p). The level above must join each clamp's plate
along an edge and its Metal5 ring along its sides, and the rail clamp's TopMetal1 bands along
their length. The bond pad's wiring and the buses between blocks are not drawn, and their
resistances stay estimates.

esd_metal (benches/esd_metal.tcl) walks each block's drawn zap path from the built GDS with
KLayout's Python module (scripts/esd_metal.py and a walker a block). It prints each block's
worst adiabatic rise of a metal line and quasi-static rise of a cut under the 2 kV waveform,
the same at 4 kV, and the factor over the kit's DC limit (process specification, section
2.15), with the worst line and the worst cut of each block apart. It rates the rail clamp's
path again at the power-up budget. It also sums each path's drawn resistance and compares it
with the netlist. Before each walk it reads the pin shapes from the same GDS and stops if they
differ from the exit the walk assumes.

Magic gives each of the four devices round a waffle island half of the island's drain area, so
the extracted drain junction is twice the drawn one. The clamp rows are judged on that netlist,
and signoff/pending carries the miss of clamp_capacitance as a 'tool:' row with the figure of
the drawn geometry.

## Documents

- doc/datasheet.md: figures at each corner with the run that made each.
- doc/design_review.rst: findings of the design reviews and the test or run that covers each.
- doc/runs/: recorded runs, among them "Release 1.3 runs" behind the figures above.
- doc/failures/: design failures met, with cause and fix.
- doc/plots/: main curves and the drawn blocks.
