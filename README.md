# gimclamp

gimclamp is the receive input of a 2.4 GHz body-sensor radio on IHP SG13G2: an inductively
degenerated cascode LNA whose RF pad is protected for 2 kV HBM by two waffle MOS clamps and an
RC-triggered rail clamp. Every device is an sg13_lv transistor or one of the kit's resistors and
capacitors, and the coils are lumped models. It runs from 1.0 to 1.32 V and from -20 to 85 C over
2.400 to 2.4835 GHz.

The pad clamps are drawn as waffles, where a gate ring surrounds each drain island, so the same
conducting width carries less drain area than a stripe. Each clamp has 132 islands, each the
crossing of two 0.30 um active strips inside a square poly ring whose corners lie over field
oxide, as the kit's rules require. Every ring side is one device of W = 0.30 um, so a clamp is
528 devices, and the schematic is one kit line with m=528 and the island's own junction shares.
The forward drop under a zap and the pad capacitance then follow the drawn device count.

## Block diagram

```
 VDD ───────┬───────────────────┬──────────────────┬──────────────────────┐
            │                   │                  │                      │
       clamp_p (waffle)    rail_clamp         gate clamp p       load coil ∥ tank MIM ∥ Rq
            │              trigger, hold,          │                      │
 RFIN ──────┼───── Cin ── Lg ───┼──────────────── M1 gate        M2 cascode (gate on vcas) ── Cc ── Rout ── RFOUT
            │              NAND, wide NMOS         │                      │
       clamp_n (waffle)         │             gate clamp n        M1 source ── Ls ── VSS
            │                   │                  │
 VSS ───────┴───────────────────┴──────────────────┘     vcas: VDD ── rppd ── vcas ── MIM ── VSS
                                                          bias: IREF ── M2 unit (gate on vcas) over M1 unit ── Rb ── M1 gate
```

| block | file | drawn | contents |
|---|---|---|---|
| clamp_n | spice/gimclamp_clamp_n.spice | yes | waffle NMOS, 132 islands, 528 devices of 0.30 um, L 0.5 um, pad to VSS |
| clamp_p | spice/gimclamp_clamp_p.spice | yes | waffle PMOS, 132 islands, 528 devices of 0.30 um, L 0.13 um, pad to VDD |
| clamp_n_stripe | spice/gimclamp_clamp_n_stripe.spice | yes | stripe NMOS of equal width, for comparison only |
| rail_clamp | spice/gimclamp_rail_clamp.spice | yes | 50 ns rppd and cap_cmim trigger, 2 us hold timer, NAND driver, 2000 um NMOS |
| lna_core | spice/gimclamp_lna_core.spice | yes | M1 input device and M2 cascode, both in the kit's RF mode (rfmode=1) |
| bias | spice/gimclamp_bias.spice | no | a unit of M2 over a unit of M1, fed by IREF, with an RF bypass |
| coil | spice/gimclamp_coil.spice | model | lumped coil with a noisy series loss set for Q at 2.44 GHz |
| pad | spice/gimclamp_pad.spice | level above | pad wiring, contact resistance and both pad clamps, shared by the front end and clampcap |
| lna | spice/gimclamp_lna.spice | level above | Cin, Lg, gate clamps, Rb, core, Ls, cascode gate feed, tank with Rq, Cc, Rout, decap |
| front_end | spice/gimclamp_front_end.spice | top | pad, rail clamp, LNA and bias, with the wiring between blocks as Rparasitic and cparasitic |

## Ports

| port | direction | description |
|---|---|---|
| RFIN | in | RF pad, 50 ohm source, idles at 0 V |
| RFOUT | out | AC-coupled output to the mixer's input devices |
| IREF | in | 100 uA reference current |
| VDD | supply | 1.0 to 1.32 V, floating during HBM stress |
| VSS | ground | substrate and return of every stress |

The powered benches assume a package of 1 nH and 0.3 ohm on the VDD bond and 0.5 nH and 0.1 ohm
on the VSS bond. A VSS bond of 2 nH or more is not stable (run record "V1: stability on the
package model").

## Results

Every figure below is from the extracted core: the five drawn blocks from their Magic
extraction, with the bias block and the coils from their netlists. It is at tt unless the
figure says otherwise, and comes from the bench named beside it, run as follows:

- sparam and noise: `signoff sim signoff/gimclamp.toml sparam noise -j 2 --samples 0`
- tran: `signoff sim signoff/gimclamp.toml tran -j 2 --samples 0`, which now ends at tt too
- clampcap and ramp: `signoff sim signoff/gimclamp.toml clampcap ramp -j 1 --samples 0`
- esd_pos and esd_neg: `signoff sim signoff/gimclamp.toml esd_pos esd_neg --corner tt -j 2
  --samples 0`, once with `--at temp=27` and once with `--at temp=85`

The datasheet has the corners.

| figure | limit | value | netlist | run |
|---|---|---|---|---|
| gain, EMF to replica gate less 6 dB, worst in band | at least 10 dB | 16.39 dB | extracted | sparam |
| noise figure, worst in band | at most 4.0 dB | 1.49 dB | extracted | noise |
| S11, worst in band | at most -10 dB | -15.25 dB | extracted | sparam |
| stability mu, 10 MHz to 20 GHz | at least 1 | 1.002 | extracted | sparam |
| whole front end from power-up, gain at -40 dBm | at least 10 dB | 16.68 dB | extracted | tran |
| supply power at 1.2 V | at most 7.5 mW | 5.34 mW | extracted | tran |
| pad clamp capacitance at 2.44 GHz | at most 250 fF | 292.1 fF, missed (242.48 fF with the drawn drain junction, our own stand-in row) | extracted | clampcap, clampcap_drawn |
| pad peak, +2 kV HBM, 27 and 85 C | at most 5.0 V | 3.45 V, 3.66 V | extracted | esd_pos |
| pad peak, -2 kV HBM, 27 and 85 C | at most 5.0 V | 1.62 V, 1.68 V | extracted | esd_neg |
| VDD from 300 ns after a +2 kV zap, 27 and 85 C | our target 1.32 V | 0.84 V, 0.84 V | extracted | esd_pos |
| rail clamp current 10 us after a 1 us ramp, fast | at most 100 uA | 7.64 uA | extracted | ramp |
| waffle saving against stripe (stretch) | at least 20% | -22.1%, missed | extracted | clampcap |

The clamp capacitance is missed on signoff's extracted netlist because Magic doubles the
waffle's drain junction, and it stands in signoff/pending as a 'tool:' row. The Verilog-A
model, fitted from block runs at each corner, agrees with the extracted front end within
0.040, 0.062 and 0.014 dB at tt, slow and fast (limit 0.5 dB), and its IIP3 at tt is
-10.35 dBm (stretch row, at least -12 dBm), from `signoff sim signoff/gimclamp.toml model
--corner tt,slow,fast`. Every open item is listed in signoff/pending.

## Use

The project needs ngspice 45, tclsh 8.6 with tcltest, GNU make, Magic, KLayout, the IHP SG13G2
kit under PDK_ROOT and `signoff`, the sign-off command of the chip machine, which runs DRC, LVS,
extraction and every bench. Only a last line of `SIGNOFF PASS` from `signoff run` is a
sign-off. `SIGNOFF OPEN` means that every failing item is on the list of open items in
signoff/pending, and `SIGNOFF FAIL` or `SIGNOFF ERROR` fails CI.

```
make             # runs every bench of the front end at typical and prints its table
make test        # CI's command: the Tcl tests, make layout, signoff run on every configuration
```

`make layout` must run once before any `signoff sim`, because the benches simulate the drawn
blocks from build/gds. On a fresh machine, `bash .ci/run` installs what is missing and then
runs `make test`. That command runs the Tcl measurement tests, draws the core (GDS under
build/gds), runs `signoff run` on every configuration in signoff/ (one of kind analog for each
drawn block, then signoff/gimclamp.toml with the whole front end) and prints the open items.

Outside CI, `make r1` repeats the clamp split run of the design review and `make crossings` the
runs at the crossings of supply, temperature and passives. `make plots` reruns the sparam,
noise, ESD and clamp forward benches on the extracted core and draws every PNG in doc/plots.
It needs gnuplot with its pngcairo terminal (Debian's gnuplot-nox), which CI does not install,
and KLayout's Python module for the layout plots.

The specification's checks for logic (an OpenROAD flow, a reset test, a planted logic fault)
do not apply, because gimclamp holds no logic. The rail clamp's NAND driver is part of its
analog trigger and is simulated as transistors.

CI also runs three planted faults, each a patch to a copy under tests/faults:

| fault | slip | must fail |
|---|---|---|
| rail_clamp_trigger | trigger resistor and capacitor of the rail clamp swapped, in the schematic and the drawn cell | esd_positive |
| tank_capacitor_size | tank capacitor drawn 28.3 um square in place of 23.8 um | model_agreement, because the model is fitted from block runs |
| waffle_drain_row | a drain row of clamp_n drawn without its vias | LVS of clamp_n |

## Layout

layout/gimclamp_core.tcl draws clamp_n, clamp_p, clamp_n_stripe, rail_clamp and lna_core in
Magic from the kit's device generators and plain rectangles, one procedure a block, and
scripts/gds_extblock.py adds the EXTBlock layer round each rppd body, which Magic leaves out.
The kit forbids GatPoly bends over Activ (Gat.f) and contacts on GatPoly over Activ (Cnt.j), so
the waffle rings turn their corners over field oxide and merge into one poly plate contacted
round the array. The drains rise through a via stack to Metal5 rows under a TopMetal1 bar, and
the sources are joined by narrow Metal1 lines, which keeps the pad's wiring near 30 fF a clamp.

Magic gives each of the four devices round a waffle island half of the island's drain area, so
the extracted drain junction is twice the drawn one. The clamp rows are judged on that netlist,
and signoff/pending carries the miss of clamp_capacitance as a 'tool:' row with the figure of
the drawn geometry (run record "V5: extracted pad clamps against the drawn islands").

## Documents

- doc/datasheet.md: figures at each corner with the run that made each.
- doc/design_review.rst: findings of the design reviews and the test or run that covers each.
- doc/runs/: recorded runs outside CI.
- doc/failures/: design failures met, with cause and fix.
- doc/plots/: main curves and the drawn blocks.
