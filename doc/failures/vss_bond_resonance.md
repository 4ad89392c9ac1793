# A VSS bond wire of 2 nH or more gives the input a negative resistance

In the package sweep, a VSS bond of 2 nH or 3 nH gives |S11| above 1 from 0.5 to 0.9 GHz at tt
and at fast (mu_min -1.02). The VSS bond and the damped 38 pF supply decap, returned through
the VDD bond, form a parallel resonance near 0.6 GHz. Just above it the chip's VSS looks
capacitive from the board, and M1's source sits on it through Ls, which gives the input a
negative real part. The 2.5 ohm damping resistor was sized for the VDD bond alone.

A larger damping resistor (about 6 ohm) kept 2 nH stable in a scratch copy, but S11 at tt fell
to -9.8 dB, because the damped decap is also part of the tank's in-band return. About 8 ohm made
3 nH stable with S11 near -6 dB. A larger bare decap (4.8 or 9.6 pF) did not help.

Open. The package is stated as 1 nH on VDD and 0.5 nH on VSS, where every row holds. A ground
of 2 nH or more needs a supply decoupling that separates the tank's RF return from the damped
bulk decap.

Run: the package sweep in the V1 record, and scratch copies of the sparam deck with the
damping resistor at 3, 7.5 and 12 um of rsil length.
