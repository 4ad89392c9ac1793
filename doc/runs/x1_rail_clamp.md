# X1: rail clamp redrawn for the zap

The rail clamp NMOS is now 4000 um wide, 400 fingers of 10 um in one row about 205 um long.
Its drain and source columns reach Metal3 straps through Via2 as before. Each strap now
continues through full Via3, Via4 and TopVia1 arrays along the whole row into a TopMetal1 band,
and these two bands are the VDD and VSS pins. The zap current therefore crosses every level
where it enters, no band carries it lengthwise, and the level above can join a pin anywhere
along its length. The VSS track reaches its band through a Metal5 riser past the end of the VDD
band, because Metal5 is now part of the VDD band.

The substrate tap under the VSS band now runs the length of the row (1192 contacts, 494 Via1
and 494 Via2). A negative zap from VDD to VSS crosses the clamp's drain junction, and the tap
is where that current reaches VSS metal. Had the whole 1.33 A taken that path, the old 20 um
tap (116 contacts, 48 Via1 and 48 Via2) would have carried 28 mA a via, over 120 K of
quasi-static rise by the bench's rule, against 2.7 mA a via now. The netlist takes the body as
ideal VSS, and the walker leaves the tap out.

The trigger, hold timer and NAND driver are unchanged from the record of the rail clamp hold
(V3). We kept the 40 um trigger PMOS of the NAND because the larger gate still follows VDD
within the zap's edge (see Gate drive below).

## Drawn sizes

| part | drawn |
|---|---|
| clamp NMOS | 400 fingers of 10 um, L = 0.13 um |
| drain and source columns | Metal1 0.26 um and Metal2 0.20 um wide, 201 drain and 200 source columns |
| straps | Metal3, Via2 over 3.88 um of each column's length |
| VDD band | Metal3 to Metal5 207.1 by 9.8 um, TopMetal1 207.1 by 9.8 um |
| VSS band | Metal3 to Metal5 212.1 by 10.0 um, TopMetal1 212.1 by 9.5 um |
| cuts on the drain path | 5829 Cont, 4824 Via1, 2010 Via2, 8620 Via3, 8620 Via4, 2450 TopVia1 |
| cuts on the source path | 5800 Cont, 4800 Via1, 2000 Via2, 8820 Via3, 8820 Via4, 2259 TopVia1 |

The TopMetal1 of the VSS band stops 0.5 um short of its Metal5 to keep the 1.64 um TopMetal1
spacing from the VDD band.

## Zap path

scripts/esd_walk_rail.py measures both paths from the built GDS. Each inner column carries
2/400 of the zap, and each cut level is taken as sharing its current evenly. Metal1 is joined to
Metal2 at every Via1, so a Metal1 column is counted over one Via1 pitch (0.41 um) with the whole
column current. A Metal2 column is fed evenly by Via1 and carries 57% of its current to the
strap edge, which puts about 0.11 of its own resistance in series. The bands are crossed
upward, so each counts one cut pitch across the full band length. The level above is assumed to
join each TopMetal1 pin along one long edge.

We ran `signoff sim signoff/gimclamp.toml esd_metal --corner tt -j 1`. The bench walked all
three blocks and printed its figures, but signoff did not take them as measured, because the
command never reads $SIGNOFF_NETLIST. The figures below are the bench's own output from that run.

| path | drawn, typical | drawn, high-end | netlist |
|---|---|---|---|
| xrrail_drain | 16.2 mohm | 28.8 mohm | 16.2 mohm |
| xrrail_source | 16.2 mohm | 28.9 mohm | 16.2 mohm |

Via2 (4.5 mohm) and the contacts (2.9 mohm) make up nearly half of each path. The netlist
values are within 0.2% of the drawn sums. The VDD and VSS bus resistors (xrvdd_bus 0.25 ohm,
xrvss_bus 0.3 ohm) are still estimates for the undrawn level above.

| figure | value | target |
|---|---|---|
| worst rise at 2 kV, drain or source Metal1 column | 5.4 K | at most 100 K |
| worst rise at 4 kV, same segment | 22.1 K | |
| worst factor over the kit's DC limit at 2 kV, same segment | 18.5 | |

The Metal2 columns come next at 2.0 K, and every other segment rises less than 0.3 K at 2 kV.
The Metal1 figure is pessimistic, since it puts the whole column current on Metal1.

## Gate drive

We ran the esd_pos deck that signoff wrote at tt and 85 C by hand to 600 ns on the schematic,
with the clamp gate saved, at 2000 um and at 4000 um. The NAND's trigger PMOS takes the larger
gate to 1 V 3.2 ns after the zap starts (1.9 ns at 2000 um), and at 10 ns the gate is within
3 mV of the clamp's VDD. In two copies of the project, one with the trigger PMOS doubled to 80 um,
`signoff sim signoff/gimclamp.toml esd_pos --corner tt --samples 0 --at temp=85 --schematic`
read a pad peak of 3.5207 V at 40 um and 3.5209 V at 80 um, so the driver stays as it was.

## Runs

All runs are at tt unless the table says otherwise. The rail clamp, the pad clamps and the LNA
core are extracted from their drawn cells, and the bias block and coils are schematics.

| run | figure | value | limit or target |
|---|---|---|---|
| esd_pos, 85 C | vpad_peak_v | 3.755 V | at most 5.0 V |
| esd_pos, 85 C | vdd_peak_v | 1.828 V | |
| esd_pos, 85 C | vdd_late_peak_v | 0.745 V | our target 1.32 V |
| esd_pos, 27 C | vpad_peak_v | 3.500 V | at most 5.0 V |
| esd_pos, 27 C | vdd_late_peak_v | 0.747 V | our target 1.32 V |
| esd_vdd_vss_pos, 85 C | vpin_peak_v | 1.875 V | at most 5.0 V |
| esd_vdd_vss_neg, 85 C | vpin_peak_v | 1.695 V | at most 5.0 V |
| ramp, fast | i_clamp_ua | 15.05 uA | at most 100 uA |
| ramp, fast | i_surge_ma | 0.146 mA | |
| rail_clamp_step, fast | i_step_peak_ua | 67.7 uA | |
| rail_clamp_step, fast | i_step_settled_ua, 10 us after the step | 15.9 uA | at most 100 uA |
| rail_clamp_zap, tt | v_clamp_v | 1.049 V | at most 1.6 V |
| rail_clamp_zap, slow | v_clamp_v | 1.124 V | at most 1.6 V |
| rail_clamp_zap, fast | v_clamp_v | 0.988 V | at most 1.6 V |

With the 2000 um clamp, the record of the redrawn pad clamps gives 4.021 V at 85 C and 3.744 V
at 27 C for esd_pos with the same pad subcircuit. The wider clamp with its drawn paths (32 mohm
more in series) lowers the pad peak by 0.27 and 0.24 V.

The leakage doubled with the clamp's width and is still far under the limit. After a 100 mV
step on VDD at the fast corner the clamp's current peaks at 67.7 uA and settles to its leakage.

Commands:

- `signoff sim signoff/gimclamp.toml esd_pos --corner tt --samples 0 -j 2 --at temp=27,85`
- `signoff sim signoff/gimclamp.toml esd_vdd_vss_pos esd_vdd_vss_neg --corner tt --samples 0
  -j 2 --at temp=85`
- `signoff sim signoff/gimclamp.toml ramp --corner fast --samples 0 -j 1`
- `signoff sim signoff/gimclamp_rail_clamp.toml rail_clamp_step --corner fast --samples 0 -j 1`
- `signoff run signoff/gimclamp_rail_clamp.toml -j 2`, which gave SIGNOFF PASS with DRC clean,
  LVS matched and rail_clamp_voltage met at every corner

## Planted trigger fault

tests/faults/rail_clamp_trigger.patch was made again for the new drawing and still swaps the
trigger resistor and capacitor in the schematic and the drawn cell. We applied it to a copy of
the project, ran `make layout` there, and ran `signoff sim signoff/gimclamp.toml esd_pos
--corner tt --samples 0 -j 2 --at temp=27,85`.

| temp | vpad_peak_v | at |
|---|---|---|
| 27 C | 9.162 V | 3.70 ns |
| 85 C | 8.920 V | 3.97 ns |

Both are above the 5.0 V limit, so esd_positive catches the fault. Before the pad clamps' drawn
path resistances were merged, the same run at 85 C stopped at 8.65 ns with a timestep too small
at the HBM source's node series, where the clamp snaps on. With the deck's reltol of 1e-3 set
to 1e-4 in a copy, it ran through to 600 ns and read 8.792 V. The faulted run at 85 C is therefore close
to the edge of what ngspice carries through.
