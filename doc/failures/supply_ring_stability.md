# Supply ring made the LNA conditionally stable

The first LNA had a bare 38 pF MIM decap from VDD to VSS. The sparam bench at tt gave
mu_min = -0.81, with |S11| above 1 between 0.70 and 0.75 GHz. The decap rings with the 1 nH
bond wire of the bench supply near 0.8 GHz, and below that ring VDD looks inductive. M2's gate
sits on VDD, and an inductive cascode gate puts a negative resistance at M2's source, which
reaches the input through M1.

Cutting the bond wire to 0.1 nH in a scratch copy gave mu_min = 1.002, which confirmed the cause.
The fix damps the ring: 38 pF now sits behind about 2.5 ohm of rsil, near the ring's line
impedance of 5 ohm, and 2.4 pF stays bare as the local RF return. mu_min is 1.002 at tt, slow and
fast, and the gain moved by 0.1 dB.

Run: `signoff sim signoff/gimclamp.toml sparam --corner tt`, before and after the change.
