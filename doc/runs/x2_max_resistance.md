# X2: pad peaks with the drawn paths at the kit's high-end values

The pad subcircuit and the front end carry each drawn zap path at the kit's typical values.
This run repeats the two pad zaps with every drawn path at the kit's high-end contact, via and
sheet values (Magic's extraction rules for the kit: contact 22 ohm, Via1 to Via4 20 ohm,
TopVia1 4.0 ohm, Metal1 0.135, Metal2 to Metal5 0.103 and TopMetal1 0.021 ohm/sq).

## Run

`make layout`, then `make x2` (`tclsh scripts/x2_max_resistance.tcl`) on commit c465b36. The
script walks the built GDS with the esd_metal walkers, copies the project to
build/x2_max_resistance with the high-end sums in place of the typical ones, and runs
`signoff sim signoff/gimclamp.toml esd_pos --corner tt --samples 0 -j 1 --at temp=85` there,
then esd_neg likewise. Every block is extracted but the bias block and the coils. The bond pad's
wiring (xrpad) and the buses between blocks (xrvdd_bus, xrvss_bus) are not drawn and keep their
estimates.

| path | typical (mohm) | high-end (mohm) |
|---|---|---|
| xrdrain_n | 357.8 | 619.7 |
| xrsource_n | 140.8 | 217.3 |
| xrdrain_p | 273.1 | 471.8 |
| xrsource_p | 122.6 | 194.6 |
| xrrail_drain | 16.2 | 28.8 |
| xrrail_source | 16.2 | 28.9 |

## Results

tt, 85 C, extracted core.

| figure | typical paths (signoff run of Release 1.1) | high-end paths |
|---|---|---|
| esd_pos vpad_peak_v (V) | 3.755 | 4.180 |
| esd_pos vclamp_n_peak_v (V) | 3.392 | 3.817 |
| esd_pos vgs_m1_peak_v (V) | 2.278 | 2.380 |
| esd_neg vpad_peak_v (V) | 2.054 | 2.544 |
| esd_neg vclamp_p_peak_v (V) | 1.685 | 2.175 |

Both pad peaks stay under the 5.0 V limit and our 4.5 V target with the high-end values. The
positive peak moves by 0.43 V and the negative by 0.49 V, mostly through the single drain
contact and Via1 of each island.
