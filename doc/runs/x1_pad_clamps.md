# X1: pad clamps redrawn for the zap

Both pad clamps are drawn by one waffle procedure (layout/waffle.tcl) from their own options.
Each drain island takes one contact and one Via1 in its 0.44 um hole, a 2 x 2 array at each
of Via2 to Via4 on 0.72 x 0.64 um pads, and one TopVia1 into a TopMetal1 plate over the whole
array, which is the PAD pin. The sources join a Metal1 mesh midway between the drains. The
mesh ends on all four sides in a ring that climbs from Metal1 to Metal5 through a via field
along every side, and the Metal5 ring is the block's VSS (clamp_n) or VDD (clamp_p) pin. The
level above is expected to join the ring along its sides and the plate along one edge.

| figure | clamp_n | clamp_p |
|---|---|---|
| islands | 100 (10 x 10) | 132 (11 x 12) |
| devices of W = 0.30 um | 400 | 528 |
| L (um) | 0.5 | 0.36 |
| island pitch (um) | 1.82 | 1.54 |
| source line width (um) | 0.52 | 0.48 |
| source contacts | 220 | 287 |
| ring cuts at each of Via1 to Via4 | 910 | 890 |
| pad plate (um) | 17.78 x 17.78 | 16.80 x 18.34 |
| area (um2) | 607.1 | 582.6 |

clamp_p moved from L = 0.13 um to 0.36 um, the least that the kit's layout rules recommend
for I/O devices (section 6.8). Its pitch grows with the gate, and the island is unchanged.
clamp_n keeps L = 0.5 um.

## Trade

We spent the clamp capacitance on the drain stacks and the wider source metal, and paid for
it with clamp_n's island count. The negative zap, which clamp_n carries forward, had the
most margin (1.68 V at 85 C before). A second Via1 in each island was given up, because its
Metal1 pad lies over the gate ring and near the source lines and cost 26 fF on clamp_n and
42 fF on clamp_p in trial extractions (failure note on drain via capacitance). The stripe
comparison clamp follows clamp_n's width (20 fingers of 6.0 um) and has the same pad wiring,
with TopVia1 along every drain column into its own plate.

## Runs

- DRC, LVS, forward drop and the fault: `signoff run signoff/gimclamp_clamp_n.toml -j 2`, and
  the same for clamp_p and clamp_n_stripe. All three passed DRC with no error and matched in
  LVS. The planted fault waffle_drain_row was caught by LVS of clamp_n, and by hand in a
  scratch copy it also failed LVS of clamp_p.
- Capacitance: `signoff sim signoff/gimclamp.toml clampcap_drawn --corner tt --samples 0 -j 1`
  and the same with clampcap, after `make layout`.
- Pad peaks: `signoff sim signoff/gimclamp.toml esd_pos --corner tt --samples 0 -j 1 --at
  temp=85`, esd_neg likewise, and both again at temp=27. The same at 85 C in a scratch copy
  with other path values, as stated below.
- Zap path metal: `$PYTHON_EXE scripts/esd_metal.py build/gds clamp_n clamp_p` read through the
  esd_metal bench (benches/esd_metal.tcl with its block list cut to the two pad clamps,
  because this branch has no walker of the rail clamp).

Every figure below is from the extracted clamps or from the drawn GDS, at tt unless stated.

## Path resistance

Each path is summed by the walker from the drawn counts with the kit's typical and high-end
values. The pad subcircuit carries the typical sums, and model/clamps.sp takes the same drain
values and the source value of clamp_n, the only source path it holds.

| path | drawn, typical (mohm) | drawn, high-end (mohm) | netlist (mohm) |
|---|---|---|---|
| xrdrain_p | 273.1 | 471.8 | 273 |
| xrsource_p | 122.6 | 194.6 | 123 |
| xrdrain_n | 357.8 | 619.7 | 358 |
| xrsource_n | 140.8 | 217.3 | 141 |

The drain paths are led by the single contact and Via1 an island (26 ohm of the 34.95 ohm
stack). Before the redraw the netlist held 150 mohm a drain and 100 mohm a source.

## Zap path metal

| figure | clamp_n | clamp_p |
|---|---|---|
| worst segment at 2 kV | source_lines, Metal1 0.52 um | source_lines, Metal1 0.48 um |
| its rise at 2 kV (K) | 58.7 | 54.5 |
| next worst at 2 kV | drain_contacts, 57.7 K | drain_contacts, 33.1 K |
| worst rise at 4 kV (K) | 318.2, source_lines | 289.4, source_lines |
| worst factor over the DC limit at 2 kV | 81.2 | 78.5 |

Every segment stays under our 100 K target at 2 kV. The source lines are judged at their most
loaded piece, which the walker finds by solving the mesh as a resistor network with the ring
at one potential (0.032 of the zap in clamp_n, 0.028 in clamp_p). At 4 kV the source lines
and clamp_n's drain contacts (231 K) exceed the target. 4 kV is not a requirement.

## Capacitance

| run | c_pad_ff | c_clamp_n_ff | c_clamp_n_stripe_ff | waffle_saving_pct |
|---|---|---|---|---|
| clampcap_drawn (drawn drain junction) | 241.0 | 118.1 | 103.5 | -14.1 |
| clampcap (signoff's netlist) | 283.7 | 140.1 | 103.5 | -35.3 |

The limit is 250 fF, held by clampcap_drawn with 9.0 fF to spare. Before the redraw the two
benches read 242.5 and 292.1 fF. Magic extracts 37.5 fF of wiring from PAD to VSS on clamp_n,
46.8 fF from PAD to VDD and 2.0 fF from PAD to substrate on clamp_p, and 19.1 fF on the stripe.

## Pad peaks and forward drops

| run | temp (C) | vpad_peak_v (V) | vgs_m1_peak_v (V) | vdd_late_peak_v (V) |
|---|---|---|---|---|
| esd_pos | 27 | 3.744 | 2.371 | 0.837 |
| esd_pos | 85 | 4.021 | 2.518 | 0.843 |
| esd_neg | 27 | 1.932 | 1.036 | 0.047 |
| esd_neg | 85 | 2.054 | 0.978 | 0.047 |

Both peaks hold our 4.5 V target at 85 C with the drawn resistances. We split the rise from
the old figures (3.66 V and 1.68 V at 85 C) with more runs at 85 C in a scratch copy of
this branch, which changed only the four path values in spice/gimclamp_pad.spice:

| path values | esd_pos vpad_peak_v (V) | esd_neg vpad_peak_v (V) |
|---|---|---|
| old values (150 mohm a drain, 100 mohm a source) | 3.810 | 1.692 |
| drawn, typical (as committed) | 4.021 | 2.054 |
| drawn, kit's high-end (472, 195, 620 and 217 mohm) | 4.413 | 2.544 |

With the old path values the new clamps read 0.15 V more than the old ones on the positive
zap, where the only change to clamp_p's devices is the longer channel, and 0.01 V more on the
negative zap with clamp_n's 100 islands. The drawn path resistances add 0.21 V and 0.36 V.
Even at the kit's high-end values both peaks stay under 4.5 V. The rail clamp was still at
2000 um in these runs.

The block benches, with no path resistance, give forward drops at 1.33 A of 0.97 to 1.07 V
for clamp_n and 0.99 to 1.06 V for clamp_p over tt, slow and fast (limit 1.4 V).

## Front end at tt

The new clamps move the small-signal figures very little. `signoff sim signoff/gimclamp.toml
sparam noise --corner tt --samples 0 -j 2` gives a gain of 16.39 dB, S11 of -15.17 dB, a noise
figure of 1.49 dB and a least mu of 1.002 on the extracted core. `signoff sim
signoff/gimclamp.toml model --corner tt --samples 0 -j 2` gives a model agreement of 0.041 dB.
The other corners were not run on this branch.
