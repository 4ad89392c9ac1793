# RFIN against VSSRF misses 5.0 V at 85 C

A positive zap into RFIN with VSSRF as the return runs through the whole positive path of
esd_pos (pad wiring, clamp_p, the VDD bus, the rail clamp and the VSS bus) and then through
the VSSRF clamp, backwards across the NMOS's drain junction. The pad then carries both clamp
drops. At tt and 85 C on the extracted clamps it peaked at 5.039 V against our row's 5.0 V.

| part of the drop, peak at 85 C | V |
|---|---|
| pad path as in esd_pos | about 3.75 |
| VSSRF clamp, junction and channel | 0.97 |
| VSSRF clamp drawn paths, 163 mohm | 0.20 |
| VSSRF bus estimates, 0.2 ohm | 0.24 |

The parts peak at slightly different times, so they add to a little more than the pad peak.

The clamp's own drop does not fall much with more fingers. At 1.2 A and 85 C the pair drops
1.05 V at 120 fingers of 2.5 um, 0.99 V at 200 of 1.5 um and 0.95 V at 400 of 1 um (kit cards,
drawn junction areas), because the forward junction sets most of it. Wider devices also push
the capacitance across the VSSRF bond over 1 pF. We sized the clamp at 200 fingers of 2 um a
device and made the body tap rows taller, which took the body path from 77.6 to 55.2 mohm and
the peak from 5.063 to 5.039 V.

This is not closed. The levers left are outside the block: the VSSRF and VSS bus estimates
(each 0.1 ohm less is about 0.12 V), and the pad's positive path itself (see the integration
table of review finding Z3).
