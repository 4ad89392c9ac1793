# Y1: VSSRF clamp

Ls returns to the board through VSSRF, a ground pin of its own. On chip that net holds only
Ls, M1's source junction and the gate-source MIM, so gimclamp_vssrf_clamp gives it a zap path
to VSS. It is a back-to-back pair of kit devices between VSSRF and VSS:

| device | drain | gate, source, body | conducts for |
|---|---|---|---|
| sg13_lv_nmos, 200 fingers of 2 um, L 0.13 um | VSSRF | VSS | a negative pin, n+ drain to substrate forward, channel on |
| sg13_lv_pmos, 200 fingers of 2 um, L 0.13 um | VSSRF | VSS (n-well) | a positive pin, p+ drain to well forward, channel on |

About 93% of the zap crosses the forward drain junction and the rest the channel, so the
forward drop follows the finger count (PSP linearises the junction above about 1.5 mA an
instance). Neither device sees more than the other's forward drop in reverse, so L stays at
0.13 um. We tried a diode-connected NMOS for the positive pin first, on the kit cards alone:
750 um of it dropped 2.39 V (27 C) and 2.54 V (85 C) at 1.205 A and put 0.83 pF across the
pins, against 1.0 V and under 0.5 pF of devices for the pair.

## Drawing

layout/vssrf_clamp.tcl draws both devices with the kit's generator in one row, NMOS left and
PMOS right, as the rail clamp draws its NMOS. Sources and gates reach a VSS band below the row,
drains a VSSRF band above it, and both bands climb through full Via3, Via4 and TopVia1 arrays
to TopMetal1 along the whole 211 um row. Each pin is its whole TopMetal1 band. A tap row under
the VSS band (p+ for the NMOS, n+ in the well for the PMOS) takes the body current straight up
into the band.

| path, each device | drawn, typical | counts |
|---|---|---|
| drain (xrvssrf_drain) | 107.7 mohm | 606 Cont, 404 Via1, 202 Via2, 3024 Via3 and Via4, 861 TopVia1 |
| body tap (xrvssrf_source) | 55.2 mohm | tap row Cont, Via1 and Via2, then the VSS band |

Both devices are drawn alike, so their paths match and one Rparasitic stands for each side in
the front end. The VSSRF and VSS straps of the level above are estimates of 0.1 ohm each.

## Runs

All from the extracted block as drawn on commit b0f0bce, at tt unless noted.

| command | figure | value | CPU |
|---|---|---|---|
| `signoff run signoff/gimclamp_vssrf_clamp.toml` | SIGNOFF PASS (DRC clean, LVS match) | forward drop at 1.33 A, worst corner: 1.078 V positive, 1.074 V negative (slow) | 88 s |
| same | capacitance at 2.44 GHz, 0 V | 979.3 fF (474.5 fF of it wiring) | |
| `signoff sim signoff/gimclamp.toml esd_metal --corner tt -j 1` | worst rise at 2 kV, VSSRF clamp | 22.1 K (99.2 K at 4 kV), a drain Metal1 column | 6 s |
| same | path error, all blocks | 0.31% (VSSRF paths 0.0%) | |
| `signoff sim signoff/gimclamp.toml sparam --corner tt -j 1 --samples 0` | gain, S11, mu_min | 15.42 dB, -14.47 dB, 1.002 | 45 s |

The sparam figures before the clamp were 16.03 dB, -14.14 dB and 1.002 with the same pin, so the
clamp's 0.98 pF across the 0.4 nH VSSRF bond costs 0.6 dB of gain at tt.

Zaps with `signoff sim signoff/gimclamp.toml BENCH --corner tt -j 2`, at 85 C (the rows' only
temperature), 2 kV HBM with no supply, RF or IREF source:

| bench | pin | M1 gate-source | VSSRF clamp | clamp_n | clamp_p | rail clamp | CPU |
|---|---|---|---|---|---|---|---|
| esd_vssrf_vss_pos | 1.536 V | 1.425 V | 1.008 V | 0.417 V | 0.411 V | 0.006 V | 214 s |
| esd_vssrf_vss_neg | 1.477 V | 1.163 V | 0.978 V | 0.344 V | 0.361 V | 0.612 V | 195 s |
| esd_rfin_vssrf_pos | 5.039 V, missed | 3.498 V | 0.968 V | 3.266 V | 0.990 V | 0.975 V | 219 s |
| esd_rfin_vssrf_neg | 3.588 V | 2.042 V | 1.008 V | 0.965 V | 1.686 V | 0.023 V | 425 s |

Rows: the stressed pin at most 5.0 V, and M1's gate-source at most 4.0 V (our target). Every
row is met except esd_rfin_vssrf_pos, which misses by 39 mV (failure note "RFIN against VSSRF
misses 5.0 V at 85 C"). Before the tap rows were made taller it read 5.063 V.

The existing zaps with the clamp in, `signoff sim signoff/gimclamp.toml esd_pos --corner tt -j 2`
and the same for esd_neg, 27 and 85 C:

| bench | pad peak, 27 C | pad peak, 85 C | M1 gate-source, 85 C | CPU |
|---|---|---|---|---|
| esd_pos | 3.531 V | 3.792 V | 1.990 V | 678 s |
| esd_neg | 1.932 V | 2.054 V | 0.697 V | 692 s |

## Not run

- The four VSSRF zaps at 27 C on the extracted clamp. On the schematic, with estimated path
  values, every one peaked lower at 27 C than at 85 C.
- The fast edge (2 ns) zaps, the crossings and mismatch for the new block.
- The 30 slow samples and the other corners of sparam and noise with the clamp.
