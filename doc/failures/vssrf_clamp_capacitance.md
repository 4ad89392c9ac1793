# Capacitance from VSSRF to VSS rings with the bonds above the band

The VSSRF pin needs a zap path to VSS, and a clamp between the two adds capacitance between
M1's source ground and the chip's VSS. In scratch copies of the sparam deck at tt and fast, a
capacitor from VSSRF to VSS closes a loop with the VSSRF and VSS bonds, and above that loop's
resonance M1's source sees a capacitive return, which gives the input a negative resistance.

| capacitance | stated package | 2 nH on VSS | 2 nH on VDD and VSS | 2 nH on VSSRF |
|---|---|---|---|---|
| 0 | 1.002 | 1.002 | 1.002 | 1.002 |
| 0.2 pF | 1.002 | 1.002 | 1.002 | -1.73 (5.96 GHz) |
| 0.3 pF | 1.002 | 1.002 | 1.002 | -1.68 (5.62 GHz) |
| 0.5 pF | 1.002 | 1.002 | 0.305 (5.62 GHz) | -1.50 (5.01 GHz) |
| 1 pF | -0.83 (5.96 GHz) | -0.86 | -0.97 | -1.35 |
| 2 pF | -1.33 (5.31 GHz) | -1.26 | -1.21 | -1.40 |

The figures are mu_min at tt, and fast gave the same pattern. The design therefore holds the
stated package with up to 0.5 pF there, and the package bench's 2 nH VSSRF case with none.

A resistance in parallel damps the loop. With 1 pF and 50 ohm from VSSRF to VSS, all four
cases were stable at tt (least mu above 1 GHz 1.008), but S11 was -9.86 dB, because the VSS
bond then carries part of the degeneration current. 150 ohm was too little damping (mu_min
-1.34 with 2 nH on VSSRF).

The drawn clamp came to 0.98 pF, so the LNA takes the damping: 50 ohm of rsil from VSSRF to
VSS, with Ls 0.3 nH and Lg 8.8 nH for the match. Every package case is then stable at every
corner, and S11 at tt reads -12.5 dB (record "X3: the LNA on a real package", section "With
the VSSRF clamp in the front end").

Runs: scratch copies of benches/sparam.sp on the extracted lna_core with a capacitor (and a
resistor) from vssrf to vss, at tt and fast (record "X3: the LNA on a real package").
