# RFIN against VSSRF at the harsh edge misses 5.0 V and 4.0 V

A positive zap into RFIN with VSSRF as the return, run at the harsh edge of the HBM waveform
(1311 ohm and 1.311 uH, 1.48 A and 2 ns into a short), peaked at 5.767 V on RFIN and 4.242 V on
M1's gate-source at tt and 85 C. Our rows for this mode are 5.0 V and 4.0 V, and they are read
at the mild edge only, where the pin reaches 5.041 V and the gate 3.555 V.

The cause is the one of the mild edge (note "RFIN against VSSRF misses 5.0 V at 85 C"). The
zap runs through the whole positive pad path, the VSSRF clamp's forward drop and the VSSRF
straps in series, and the harsh network drives 1.48 A into a short in place of 1.21 A. M1's
gate-source peak rises with the pin, from 3.555 to 4.242 V.

It is not fixed. The run was `signoff sim signoff/gimclamp.toml esd_rfin_vssrf_pos --corner tt
-j 1 --samples 0 --at temp=85 --at hbm_resistance=1311 --at hbm_inductance=1.311u` and is
recorded in "Z5: zaps at the harsh edge of the HBM waveform". The levers are the same as at the
mild edge: the bus and strap estimates of the level above, the pad clamps' drawn drain paths
and the rail clamp.
