# R7: transient gain against tone level

Rq (650 ohm rppd) loads the 4 nH output tank, whose coil alone has a parallel loss of 613 ohm,
to a Q near 5. The transient bench reads the gain from the fundamental at the replica gate over
24 whole periods, from 10 ns after the tone starts, and divides it by the fundamental of the EMF.

## Runs

`signoff sim signoff/gimclamp.toml tran --corner tt --at tone_dbm=-50` (and -45, -40), and the
same at fast. The sparam figure is the .ac gain at 2.44 GHz from
`signoff sim signoff/gimclamp.toml sparam --corner tt` (and fast), read from its ac.txt. All
figures are from the schematic, with the waffle pad clamps in the front end.

| corner | -50 dBm | -45 dBm | -40 dBm | spread | sparam at 2.44 GHz | largest difference |
|---|---|---|---|---|---|---|
| tt | 15.866 | 15.870 | 15.863 | 0.007 | 15.865 | 0.005 |
| fast | 15.079 | 15.071 | 15.063 | 0.016 | 15.02 | 0.06 |

The three levels agree within 0.02 dB and the transient agrees with the .ac gain within 0.06 dB,
inside the 0.3 dB and 0.5 dB that R7 asks for. At -40 dBm the replica gate swings about 80 mV
peak, far from M2's saturation edge.

## Release 0.2

Rq is now 760 ohm, the core is in RF mode, and a 50 ohm rsil sits between Cc and the mixer
gate. We reran `signoff sim signoff/gimclamp.toml tran --corner tt --at tone_dbm=-50` (and -45,
and -40 without --at) with the extracted lna_core on the package model. The sparam figure at
2.44 GHz is interpolated from the ac.txt of the extracted tt sparam run. Fast was not rerun.

| corner | -50 dBm | -45 dBm | -40 dBm | spread | sparam at 2.44 GHz | largest difference |
|---|---|---|---|---|---|---|
| tt | 16.655 | 16.659 | 16.656 | 0.004 | 16.68 | 0.03 |
