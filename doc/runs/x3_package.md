# X3: the LNA on a real package

The LNA now holds its stability row over a range of bond wires on every rail. Ls returns through
its own VSSRF pin, and every RF reference of the LNA sits on that pin: M1's source through Ls,
the core's body and guard ring, the cascode gate's bypass and the n-type gate clamp. The supply
decaps stay on VSS, with the damped 38 pF behind about 6 ohm. The coils carry a loss that
follows frequency, and the bias clamps the cascode gate so the mirror unit stays saturated.

Every figure below is from the extracted lna_core (signoff's Magic extraction) with the other
drawn blocks extracted and the bias block and the coils from their netlists, on the package of
board.inc unless a case says otherwise.

| bond | stated | meaning |
|---|---|---|
| lbond_vdd, rbond_vdd | 1 nH, 0.3 ohm | VDD bond wire |
| lbond_vss, rbond_vss | 1 nH, 0.1 ohm | VSS bond wire |
| lbond_vssrf, rbond_vssrf | 0.4 nH, 0.05 ohm | VSSRF, two parallel bonds or a down-bond |

## Coil model

The series loss is rdc plus two R-L sections with corners at 1.2 and 6 GHz, and the loss at
2.44 GHz is 2.2 times rdc. Half of a substrate capacitance (csub) sits at each end behind
10 ps of substrate resistance, so each coil has a third terminal (the substrate, on VSS). The
series loss is solved so that the Q seen from one end, with the other end and the substrate
grounded, is the specification's Q at 2.44 GHz with the interwinding and substrate capacitance
included. The coils' effective inductance at 2.44 GHz is their l. `ngspice -b scripts/x3_coil_q.sp`:

| frequency (GHz) | Q of Lg | Q of Ls | Q of Ld | R of Lg (ohm) | R of Ls (ohm) | R of Ld (ohm) |
|---|---|---|---|---|---|---|
| 0.1 | 1.79 | 0.98 | 1.04 | 3.09 | 0.139 | 2.61 |
| 0.6 | 8.51 | 4.68 | 4.96 | 3.88 | 0.172 | 3.24 |
| 1.0 | 11.3 | 6.26 | 6.61 | 4.88 | 0.210 | 3.99 |
| 2.44 | 15.0 | 10.0 | 10.0 | 9.72 | 0.307 | 6.40 |
| 5.0 | 6.39 | 14.9 | 10.5 | 76.0 | 0.413 | 14.0 |

R is the real part seen from one end. The former model held 8.8, 0.307 and 6.13 ohm at every
frequency, so near 0.6 GHz it carried about twice the loss of this one.

## Design changes

| part | before | now | reason |
|---|---|---|---|
| core body (lna_core VSS pin) | VSS | VSSRF | M1's back gate saw the supply ring's bounce |
| ccas | to VSS | to VSSRF | cascode gate on M1's source ground |
| xmclamp_n | gate to VSS | gate to VSSRF | holds M1's gate-source oxide, and removes a VSS path |
| xrdamp | rsil 10 x 3 um, 2.5 ohm | rsil 10 x 7.5 um, 6 ohm | near sqrt(L/C) of the ring for 1 to 2 nH bonds |
| Lg | 8.2 nH | 8.4 nH | the coil's substrate capacitance |
| bias | cascode gate at VDD | three 40 um diodes clamp it | unit M2 saturated at tt and fast |

The on-chip Ls stays at 0.2 nH, the Cgs MIM at 300 fF and the decap at 2.4 pF bare and 38 pF
damped. The failure notes on the LNA's body on the supply ground and on the mirror unit hold
the trials behind these choices.

## Rows at the stated package

| figure | tt | slow | fast |
|---|---|---|---|
| gain, worst in band (dB) | 15.81 | 14.39 | 14.47 |
| S11, worst in band (dB) | -13.73 | -13.97 | -11.54 |
| mu_min, 10 MHz to 20 GHz | 1.002 | 1.002 | 1.002 |
| noise figure, worst in band (dB) | 1.45 | 1.31 | 1.72 |
| M1 current (mA) | 4.52 | 4.44 | 4.62 |
| mirror ratio | 48.44 | 47.98 | 49.10 |
| unit M2 vds / vdsat (V) | 0.267 / 0.210 | 0.476 / 0.186 | 0.235 / 0.230 |
| package_mu_min | 1.002 | 1.002 | 1.002 |
| package_mu_rf_min (our target 1.05) | 1.039 | 1.073 | 1.049 |

The 30 mismatch samples at slow gave 14.09 to 14.62 dB, so our 14 dB target holds in every
sample with 0.09 dB to spare.

The transient at tt gave 16.02 dB at -40 dBm and 5.52 mW.

| run | command | CPU time |
|---|---|---|
| sparam | `signoff sim signoff/gimclamp.toml sparam --corner tt,slow,fast --samples 0 -j 2` | about 30 s a corner |
| noise | `signoff sim signoff/gimclamp.toml noise --corner tt,slow,fast -j 1` | 83 s for the three |
| package | `signoff sim signoff/gimclamp.toml package --corner tt,slow,fast -j 1` | 356 s for the three |
| tran | `signoff sim signoff/gimclamp.toml tran --corner tt -j 1` | 208 s |
| mismatch | `signoff sim signoff/gimclamp.toml sparam --corner slow --samples 30 -j 1` | 581 s |

The former front end (commit 6f68a3f) gave 16.03, 14.42 and 15.43 dB of gain and S11 of
-14.14, -17.33 and -10.40 dB at tt, slow and fast. The gain at fast fell by about 1 dB because
the mirror no longer runs 7% high there.

## Package bench

benches/package.sp runs the .sp analysis once a case in one ngspice run a corner, with
alterparam and reset inside .control, and tcl/post_package.tcl prints each case's least mu from
10 MHz to 20 GHz and from 1 to 20 GHz. Each case's table carries the bond values the circuit
held, and the post script fails if one differs from the case.

| case | tt | slow | fast | tt, 1 to 20 GHz | slow, 1 to 20 GHz | fast, 1 to 20 GHz |
|---|---|---|---|---|---|---|
| stated | 1.002 | 1.002 | 1.002 | 1.103 | 1.123 | 1.085 |
| VDD 0.5 nH | 1.002 | 1.002 | 1.002 | 1.101 | 1.121 | 1.084 |
| VDD 2 nH | 1.002 | 1.002 | 1.002 | 1.107 | 1.127 | 1.088 |
| VSS 0.5 nH | 1.002 | 1.002 | 1.002 | 1.110 | 1.130 | 1.091 |
| VSS 2 nH | 1.002 | 1.002 | 1.002 | 1.094 | 1.114 | 1.078 |
| VSSRF 0.5 nH | 1.002 | 1.002 | 1.002 | 1.104 | 1.124 | 1.086 |
| VSSRF 1 nH | 1.002 | 1.002 | 1.002 | 1.107 | 1.127 | 1.088 |
| VSSRF 2 nH | 1.002 | 1.002 | 1.002 | 1.079 | 1.073 | 1.084 |
| VDD and VSS 2 nH | 1.002 | 1.002 | 1.002 | 1.039 | 1.079 | 1.049 |

The 1 nH cases of VDD and VSS are the stated package. The least mu from 10 MHz sits at 10 MHz
in every case, where it is 1/|S22| of the AC-coupled port. Our target of 1.05 above 1 GHz is
missed only with 2 nH on both supply bonds at tt and fast, at 1 GHz, on the tail of the
supply ring near 0.8 GHz. A 100 pF damped decap in place of 38 pF lifted that case in an earlier
scratch trial, and it was not pursued.

## VSSRF bond over its range

`signoff sim signoff/gimclamp.toml sparam --corner tt,slow,fast --samples 0 -j 1 --at lbond_vssrf=0.3n,0.5n` (144 s):

| lbond_vssrf | corner | gain (dB) | S11 (dB) | mu_min |
|---|---|---|---|---|
| 0.3 nH | tt | 16.19 | -12.09 | 1.002 |
| 0.3 nH | slow | 14.70 | -12.06 | 1.002 |
| 0.3 nH | fast | 15.07 | -10.37 | 1.002 |
| 0.4 nH | tt | 15.81 | -13.73 | 1.002 |
| 0.4 nH | slow | 14.39 | -13.97 | 1.002 |
| 0.4 nH | fast | 14.47 | -11.54 | 1.002 |
| 0.5 nH | tt | 15.43 | -14.69 | 1.002 |
| 0.5 nH | slow | 14.08 | -16.21 | 1.002 |
| 0.5 nH | fast | 13.91 | -12.11 | 1.002 |

Every row of the specification holds over 0.3 to 0.5 nH. Our 14 dB target is missed at fast
with 0.5 nH (13.91 dB), since at a fixed input real part the matched gain falls as the
degeneration grows.

## Capacitance from VSSRF to VSS

The clamp that will join VSSRF to VSS adds capacitance across the two grounds. Scratch copies
of the sparam deck at tt and fast with 0, 0.2, 0.3, 0.5, 1 and 2 pF from vssrf to vss showed
that the stated package and 2 nH on VSS hold with up to 0.5 pF, 2 nH on VDD and VSS together
with up to 0.3 pF, and 2 nH on VSSRF with none. From 1 pF on, the stated package is unstable
near 5 to 6 GHz. The failure note on the VSSRF clamp capacitance has the figures and a damped
alternative. The package bench does not yet carry the clamp.

## Bonds at 3 nH

`make x3` (scripts/x3_package.tcl) runs sparam at tt and fast with each bond at 3 nH and with
the VDD and VSS bonds at 3 nH together.

| case | corner | gain (dB) | S11 (dB) | mu_min | least mu, 1 to 20 GHz |
|---|---|---|---|---|---|
| VDD 3 nH | tt | 15.59 | -12.40 | 1.002 | 1.109 |
| VDD 3 nH | fast | 14.34 | -10.49 | 1.002 | 1.090 |
| VSS 3 nH | tt | 15.53 | -12.00 | 1.002 | 1.089 |
| VSS 3 nH | fast | 14.41 | -10.11 | 1.002 | 1.075 |
| VSSRF 3 nH | tt | 7.67 | -3.89 | 1.002 | 1.055 |
| VSSRF 3 nH | fast | 5.52 | -3.58 | 1.002 | 1.059 |
| VDD and VSS 3 nH | tt | 14.78 | -8.69 | -0.989 | -0.876 |
| VDD and VSS 3 nH | fast | 14.04 | -7.22 | -0.950 | -0.883 |

Either supply bond alone holds every row at 3 nH. VSSRF at 3 nH stays stable, but it becomes
most of the degeneration, so gain and match are lost. With 3 nH on both VDD and VSS the input
is unstable from about 0.4 GHz to above 1 GHz at tt and fast, where the supply ring sits
below the 38 pF's damping. The script took 284 s of CPU on one core.

## Not run

esd_pos and esd_neg were run once at tt and 85 C on these changes (`signoff sim
signoff/gimclamp.toml esd_pos esd_neg --corner tt -j 1 --at temp=85`, 649 s): the pad peaked at
3.80 V and 2.05 V, and M1's gate-source at 0.99 V and 0.40 V, with VSSRF joined to VSS only
through junctions, since the VSSRF clamp is not in the front end yet.

The model bench was not run, because model/coils.sp still instances the two-terminal coil.
The package bench was not run with the VSSRF clamp, and the other zap modes were not run.

## With the VSSRF clamp in the front end

The figures above come before the VSSRF clamp joined the front end. The drawn clamp puts
0.98 pF between VSSRF and VSS, and with it the stated package itself was unstable near 5.6 GHz
(failure note "Capacitance from VSSRF to VSS rings with the bonds above the band"). A rsil of
about 50 ohm from VSSRF to VSS damps that loop, and Ls and Lg were trimmed to restore the
match. Each trial is a scratch copy of the project with the LNA netlist changed, run with
`signoff sim signoff/gimclamp.toml sparam --samples 0 -j 1` and then the package bench, on the
extracted core:

| trial | corner | gain (dB) | S11 (dB) | package_mu_min | package_mu_rf_min |
|---|---|---|---|---|---|
| clamp, no damping | tt | 15.22 | -13.59 | -1.53 | -1.53 |
| 50 ohm (rsil 4 x 24 um) | tt | 16.00 | -9.51 | 1.002 | 1.008 |
| 25 ohm | tt | 16.72 | -7.51 | 0.999 | 0.999 |
| 100 ohm | tt | 15.57 | -11.14 | -1.30 | -1.30 |
| 50 ohm, Ls 0.3 nH | tt | 15.59 | -10.59 | 1.002 | 1.016 |
| 62 ohm, Ls 0.3 nH, Lg 8.7 nH | tt | 15.39 | -12.67 | 1.002 | 1.021 |
| 62 ohm, Ls 0.3 nH, Lg 8.7 nH | slow | 13.92 | -14.80 | 1.002 | 1.040 |
| 62 ohm, Ls 0.3 nH, Lg 8.7 nH | fast | 13.79 | -10.62 | 1.002 | 1.002 |
| 50 ohm, Ls 0.3 nH, Lg 8.8 nH | tt | 15.54 | -12.46 | 1.002 | 1.017 |
| 50 ohm, Ls 0.3 nH, Lg 8.8 nH | slow | 14.02 | -13.90 | 1.002 | 1.035 |
| 50 ohm, Ls 0.3 nH, Lg 8.8 nH | fast | 13.93 | -10.60 | 1.002 | 1.005 |

The last three rows are the design (xrground 50 ohm, Ls 0.3 nH, Lg 8.8 nH), with M1's drawn
gate access of 1.23 ohm added after them. 100 ohm leaves the 2 nH VSSRF case unstable and 25 ohm
spoils the match. The damping shares a little of the degeneration with the VSS bond and costs
about 0.3 dB of gain at every corner, so our 14 dB target is missed at fast and in part of the
slow mismatch samples. The binding rows keep their margin.

CI's `signoff run signoff/gimclamp.toml` on the design (run record "Release 1.2 runs") gave:

| figure | tt | slow | fast |
|---|---|---|---|
| gain, worst in band (dB) | 15.52 | 14.01 | 13.91 |
| S11, worst in band (dB) | -12.50 | -13.97 | -10.63 |
| noise figure, worst in band (dB) | 1.63 | 1.50 | 1.91 |
| package_mu_min | 1.002 | 1.002 | 1.002 |
| package_mu_rf_min (our target 1.05) | 1.017 | 1.034 | 1.005 |

The 30 mismatch samples at slow read 13.73 to 14.25 dB. The sweep to 3 nH and the VSSRF range
of 0.3 to 0.5 nH above were run before the clamp and the damping, and were not repeated.
