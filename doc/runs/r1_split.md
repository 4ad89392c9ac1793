# R1: pad clamp forward drop against device count

Each pad clamp is 132 waffle islands of four devices, W = 0.30 um each, written as one kit
line with m=528 (spice/gimclamp_clamp_n.spice and spice/gimclamp_clamp_p.spice). The PSP
junction in the kit has no series resistance and is linear above about 1.5 mA an instance, so
the simulated forward drop at ampere currents depends on how the clamp is split. This run
shows how far the pad peak moves with the split, at the same total width (158.4 um), junction
area and perimeter.

## Run

`make r1` (`tclsh scripts/r1_split.tcl`) reads the product line of each clamp, writes both
clamps at 1, 10, 132, 264 and 528 devices into build/r1_split/, each as one line with m, and
once more at 528 devices as 528 separate lines. It then runs benches/esd_pos.sp,
benches/esd_neg.sp and benches/clampcap.sp unchanged against them at tt, 1.2 V, 27 C, with
the kit's models, the options of the signoff configuration and the other blocks from spice/.
It runs outside CI and took 2.5 minutes. Every figure is from the schematic.

The front end carries 0.15 ohm of contact and spreading resistance in series with each clamp
(about 20 ohm an island).

## Results

| devices per clamp | written as | vpad_peak_v, +2 kV (V) | vpad_peak_v, -2 kV (V) | vdd_peak_v, +2 kV (V) | c_pad_ff (fF) |
|---|---|---|---|---|---|
| 1 | m=1 | 10.709 | 11.061 | 2.770 | 216.59 |
| 10 | m=10 | 4.790 | 3.081 | 2.604 | 216.16 |
| 132 | m=132 | 3.487 | 1.707 | 2.452 | 216.02 |
| 264 | m=264 | 3.443 | 1.659 | 2.450 | 215.97 |
| 528 | m=528 | 3.430 | 1.643 | 2.447 | 215.87 |
| 528 | separate lines | 3.430 | 1.643 | 2.447 | 215.87 |

- One device per clamp gives a pad near 11 V, which is the model's linear junction and not
  silicon. A waffle that extracted as one device would fail both rows.
- From 132 to 528 devices the peaks move by under 0.07 V, so the product split sits where the
  instance count has little left to give.
- The extracted layout has 528 devices of W = 0.30 um in each pad clamp (the V5 record), so the
  product row of this table is the one that the layout reproduces.

## m against separate lines

The m=528 line and 528 separate instance lines give the same pad peaks and pad capacitance to
the printed digits (last two rows), so PSP's per-instance junction limit scales with m on the
new clamps too (review finding V6).
