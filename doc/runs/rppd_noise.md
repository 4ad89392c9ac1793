# rppd thermal noise

Rb (20 kohm) and Rq (650 ohm) are rppd, an r3_cmc device in the PDK. The noise bench carries a
check that rppd shows its thermal noise, because a silent resistor would make the noise figure
read low. A 20 kohm rppd of the Rb geometry (w = 0.5 um, l = 38.5 um) feeds an open node through
a noiseless 1 Tohm, and a .noise run at 10 MHz reads its density. A twin with 0.1 V across it
gives the resistance. tcl/post_noise.tcl prints the ratio of the density squared to 4kTR at the
corner temperature and stops with an error outside 0.8 to 1.25.

## Runs

`signoff sim signoff/gimclamp.toml noise --corner tt` (and slow, fast). Figures from the
schematic.

| corner | rppd_ohm | rppd_noise_ratio |
|---|---|---|
| tt, 27 C | 19691 | 1.000 |
| slow, -20 C | 21499 | 1.000 |
| fast, 85 C | 17925 | 1.000 |

rppd is noisy at every corner. A scratch .noise run also showed the density falling from
1.81e-8 V/rtHz at 100 MHz to 1.57e-8 V/rtHz at 2.44 GHz, because the device's own
capacitance shunts it, so the check reads at 10 MHz.

At 2.44 GHz and tt, the .noise summary puts Rb at 0.018 and Rq at 0.015 of the noise factor.
