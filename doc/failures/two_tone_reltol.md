# Transistor two-tone IIP3 moves 1.8 dB at a tenth of reltol

The two-tone run of the front end on transistors at tt, -40 dBm a tone with the replica, read
-8.04 dBm of IIP3 at reltol 1e-4 and -9.82 dBm at 1e-5, against the 0.5 dB that the tolerance
check allows, so `make two_tone` stops with an error.

At 1e-4 the simulator holds the 5 ps maximum step at all but 63 of 14 000 points, the
products grow 2.91 dB a dB between -45 and -40 dBm, and the floor between the products is
near 3e-8 V. At 1e-5 it shortens 6822 of 16 000 steps, the products are 3.6 dB larger, the
fifth-order products come within 12 dB of the third-order ones, and a skirt of up to 2e-5 V
surrounds the tones. The difference between the two outputs follows the 20 MHz beat of the
tones. The first reading was that ngspice's linear interpolation of the uneven steps made
the skirt, so the script now keeps the simulator's own points and resamples them by cubics
(tested on a sine at alternating 3 and 7 ps steps, within 1e-6). Neither figure moved, so the
difference lies in the solution itself, most likely the integration error of gear at 5 ps
changing where the step changes.

Open: a run with a maximum step of 1 or 2 ps at both tolerances would show which figure is
right. It costs two to five times the 7 to 10 CPU-minutes of each run and was not made.

Runs: `make two_tone` at tt, twice (before and after the resampling).
