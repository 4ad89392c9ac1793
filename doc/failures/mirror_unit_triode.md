# The bias unit's cascode ran in triode at tt and fast

The unit's M2 shares the core's cascode gate, which rcas holds at VDD. Its drain is the diode
node at M1's VGS, so at tt it had 0.170 V of drain-source against a saturation voltage of
0.219 V, and at fast 0.049 V against 0.329 V. In triode its VGS rises, the unit's M1 sees less
drain voltage than the core's M1, and the mirror ratio moved from 47.98 at slow to 51.79 at fast.

A VGS-tracking level shift of the diode node would need a second current, and a Sooch cascode
would pull the core's M1 towards triode. The fix clamps the cascode gate with three diodes of
40 um to VSS, so it sits near VGS1 + VGS2 less a saturation voltage at tt and fast. At slow
and 1.0 V their three gate voltages exceed VDD, they carry no current, and the gate stays at
VDD for M1's headroom. Two 2 um diodes left fast in triode, and 80 um diodes moved the ratio
at fast the other way (49.30), because the unit's M1 then sat 37 mV below the core's.

| corner | unit2 vds (V) | unit2 vdsat (V) | mirror ratio | cascode gate (V) |
|---|---|---|---|---|
| tt | 0.267 | 0.210 | 48.44 | 1.083 |
| slow | 0.476 | 0.186 | 47.98 | 0.996 |
| fast | 0.235 | 0.230 | 49.10 | 0.956 |

The clamp costs about 70 uA at fast. The core's M1 keeps 0.40 to 0.43 V of drain-source at tt
and fast, against 0.53 and 0.71 V before.

Run: `signoff sim signoff/gimclamp.toml sparam --corner tt,slow,fast --samples 0 -j 2`.
