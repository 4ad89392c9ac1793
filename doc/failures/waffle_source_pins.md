# Waffle source pins on one side of the ring

Through Release 1.1 the waffle clamps drew their rail pin (VSS on clamp_n, VDD on clamp_p) as one
Metal5 pin shape on the bottom side of the source ring. esd_metal held the whole ring at one
potential and let the source current out on all four sides, and the pad subcircuit's xrsource_n
and xrsource_p were worked the same way. The level above joins a block where its pin is drawn,
so a finite-difference solve with the exit at the drawn pin gave 170.3 and 151.9 mohm against
the netlist's 141 and 123 mohm (21% and 24%), and the worst mesh line rose 72.3 K in place of
58.7 K. esd_path_resistance read 0.31%, because the walker checked only that the pin's label
point lay on the ring.

The layout script now draws the rail pin on all four sides of the ring. The walkers read the pin
shapes from the built GDS and stop when the pins do not cover exactly the metal that the walk
takes the current out by: every side of the Metal5 ring, the whole pad plate, and the whole
TopMetal1 band of the rail clamp and the VSSRF clamp. Runs are in the record "Z2, Z4, Z7 and Q3:
pins and heating of the drawn zap path".
