# Z5: zaps at the harsh edge of the HBM waveform

The HBM standard allows 2 to 10 ns of rise and 1.20 to 1.48 A of peak current into a short at
2 kV. The zap decks model the tester as 100 pF charged to 2 kV through a series resistance and
inductance. The specification's rows use 1500 ohm and 8.9 uH, the mild edge. esd_pos_harsh
and esd_neg_harsh zap RFIN against VSS at the harsh edge, 2 ns and 1.48 A, with rows of our own
beside the specification's.

## HBM network

benches/hbm_calibration.sp sizes the harsh network into a short. It starts from 1500 ohm and
2 uH, and each of twelve passes scales R by the peak's error and L by the rise's. It prints the
values it finds, and then the peak, rise and decay of the networks that the zap decks use.
benches/hbm_harsh.inc carries the found values rounded, and the rows hbm_harsh_peak (1.47 to
1.49 A) and hbm_harsh_rise (1.9 to 2.1 ns) hold the file to them.

`signoff sim signoff/gimclamp.toml hbm_calibration --corner tt -j 1 --samples 0` (2.5 s):

| network | R (ohm) | L (uH) | peak into a short (A) | 10-90% rise (ns) | peak to 1/e (ns) |
|---|---|---|---|---|---|
| search result | 1311.12 | 1.31109 | 1.4800 | 2.000 | |
| harsh, hbm_harsh.inc | 1311 | 1.311 | 1.4801 | 2.000 | 131.1 |
| mild, the other zap decks | 1500 | 8.9 | 1.2073 | 9.996 | 150.1 |

The lower resistance that sets the harsh peak also shortens the decay from 150 to 131 ns.
Every zap deck now takes hbm_resistance and hbm_inductance as parameters, so any mode can be
run at the harsh edge with `--at hbm_resistance=1311 --at hbm_inductance=1.311u`.

## Runs

`signoff sim signoff/gimclamp.toml BENCH --corner tt -j 1 --samples 0 --at temp=85` for
esd_pos_harsh and esd_neg_harsh on commit 8258819, and the same for every mild zap deck on
commit e942666 (the harsh decks differ between the two only in comments). Every drawn block
is simulated from its extraction (both pad clamps, the rail clamp, the VSSRF clamp and the LNA
core), and the bias block and the coils are schematic. The rail clamp is the one of
Release 1.2.

M1's drain is the net mid inside gimclamp_lna_core. layout/lna_core.tcl labels it, so the
extracted core keeps the name, and the decks read v(xdut.xlna.xcore.mid) on both netlists. A
3 ns run with the schematic core in place of the extracted one read the node as well.

## Results

| figure, tt, 85 C | esd_pos, mild | esd_pos_harsh | esd_neg, mild | esd_neg_harsh |
|---|---|---|---|---|
| pad peak, vpad_peak_v (V) | 3.789 | 4.290 | 2.054 | 2.307 |
| M1 gate-source, vgs_m1_peak_v (V) | 2.102 | 2.834 | 0.755 | 0.835 |
| M1 gate-drain, vgd_m1_peak_v (V) | 2.097 | 2.833 | 0.638 | 0.706 |
| cascode drain-source, vds_cascode_peak_v (V) | 1.431 | 2.047 | 0.152 | 0.170 |
| VDD peak, vdd_peak_v (V), see below | 1.861 | 2.140 | 0.038 | 0.048 |
| clamp_n drain-source, vclamp_n_peak_v (V) | 3.426 | 3.844 | 0.965 | 0.973 |
| clamp_p drain-source, vclamp_p_peak_v (V) | 0.990 | 1.000 | 1.685 | 1.855 |
| pad peak in the first nanosecond (V) | 2.061 | 3.408 | 1.089 | 1.823 |
| M1 gate-source in the first nanosecond (V) | 1.707 | 2.488 | 0.837 | 0.874 |

| row, our own | limit | figure | verdict |
|---|---|---|---|
| esd_positive_harsh | at most 5.0 V | 4.290 V | met |
| esd_positive_harsh_gate | at most 4.0 V | 2.834 V | met |
| esd_negative_harsh | at most 5.0 V | 2.307 V | met |
| esd_negative_harsh_gate | at most 4.0 V | 0.835 V | met |

Every row is met at the first attempt, so no design attempt was made. Note that vdd_peak_v is
VDD's highest value in esd_pos and esd_neg but its largest magnitude in the harsh decks, so the
two negative figures are not alike.

- The harsh edge raises the positive pad peak by 0.50 V and M1's gate-source by 0.73 V. The
  2 ns run with 1500 ohm (1.29 A into a short) of the design review, finding Z5, gave 3.94 V
  at the pad.
- M1's gate-drain peak is within 6 mV of its gate-source peak in both positive zaps, so M1's
  drain stays near its source there.
- CPU time at tt, 85 C on this machine, shared with other jobs: esd_pos_harsh 226 s,
  esd_neg_harsh 227 s, hbm_calibration under 3 s. esd_pos (361 s) and esd_neg (405 s) run to
  5 us, the other zap decks to 3 us.

## The first nanosecond

Every peak that a row reads is taken from 1 ns on. A 5 ns run of esd_neg_harsh with the HBM
capacitor uncharged moved no node by more than 1 uV, so the uic start itself carries nothing.
In esd_neg M1's gate-source reaches 0.837 V at 0.25 ns with a maximum step of 0.5 ns and of
0.02 ns alike, while the pad is already near -1.09 V at 1 ns. That peak is the zap's first
step at the pad ringing through Cin and Lg. The window leaves it out, so every deck also prints
the pin's and M1's gate-source peaks over the first nanosecond (vpad_start_peak_v or
vpin_start_peak_v, and vgs_m1_start_peak_v). At the harsh edge the current into a short is
already 0.96 A at 1 ns, yet both first-nanosecond peaks stay below the later ones in
esd_pos_harsh.

| zap, mild edge, tt, 85 C | pin peak (V) | M1 gate-source (V) | M1 gate-drain (V) | cascode drain-source (V) | pin, first ns (V) | M1 gate-source, first ns (V) |
|---|---|---|---|---|---|---|
| esd_rfin_vdd_pos | 1.929 | 0.788 | 0.788 | 0.028 | 1.089 | 0.867 |
| esd_rfin_vdd_neg | 3.926 | 0.759 | 1.382 | 1.248 | 2.057 | 0.850 |
| esd_vdd_vss_pos | 1.875 | 0.215 | 0.918 | 1.234 | 0.976 | 0.186 |
| esd_vdd_vss_neg | 1.700 | 0.407 | 0.646 | 0.265 | 0.916 | 0.237 |
| esd_vssrf_vss_pos | 1.514 | 0.656 | 0.309 | 0.444 | 0.980 | 0.599 |
| esd_vssrf_vss_neg | 1.438 | 1.144 | 1.056 | 1.089 | 0.950 | 0.688 |
| esd_rfin_vssrf_pos | 5.041 | 3.555 | 3.313 | 2.562 | 3.010 | 2.585 |
| esd_rfin_vssrf_neg | 3.566 | 1.379 | 0.544 | 0.456 | 2.073 | 1.678 |

In esd_neg, esd_neg_harsh, esd_rfin_vdd_pos, esd_rfin_vdd_neg and esd_rfin_vssrf_neg the
first nanosecond holds M1's largest gate-source voltage. The largest of them is 1.678 V, well
under our 4.0 V.

A 200 ns run of esd_pos_harsh with a maximum step of 0.05 ns in place of the deck's 0.5 ns read
4.288 V at the pad and 2.834 V at M1's gate-source, against 4.290 and 2.834 V.

## Clamp drain-source peaks

The pending rows clamp_n_breakdown and clamp_p_breakdown take the worst of both edges.

| clamp | zap | mild edge (V) | harsh edge (V) |
|---|---|---|---|
| clamp_n | esd_pos | 3.426 | 3.844 |
| clamp_n | esd_rfin_vssrf_pos | 3.299 | 3.782 |
| clamp_p | esd_neg | 1.685 | 1.855 |
| clamp_p | esd_rfin_vdd_neg | 3.563 | 4.005 |

The harsh figures of esd_rfin_vdd_neg and esd_rfin_vssrf_pos come from the mild decks run with
`--at hbm_resistance=1311 --at hbm_inductance=1.311u`. No row reads them.

## RFIN against VSSRF at the harsh edge

The same setting on esd_rfin_vssrf_pos (tt, 85 C, 237 s) read 5.767 V at RFIN, 4.242 V on M1's
gate-source, 4.123 V on its gate-drain and 3.292 V on the cascode. At the mild edge this mode
already misses our 5.0 V by 41 mV and stands in the open items. At the harsh edge it also misses
our 4.0 V gate target. The pad path, the VSSRF clamp's forward drop and the bus estimates set
that peak, and no row reads the harsh figure.

## What would move the figures

The rows are met, so nothing was changed in the clamps or the LNA. The levers, each in files
that this record does not change, are these.

- The bus estimates of the level above (record "Z3: bus resistance budget of the positive
  zap"). The pad peak moves by 1.76 V for each ohm of the pad wiring and both buses together at
  the harsh edge.
- The drawn drain paths of the pad clamps, 358 and 273 mohm, set mostly by one contact and one
  Via1 per island.
- The rail clamp's width and its paths, which carry the positive zap.
