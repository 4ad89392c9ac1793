# Source resistor temperature in the noise bench

The noise bench must hold the 50 ohm source at 290 K while the circuit runs at the corner
temperature. An instance parameter temp=16.85 on the source resistor gave it 317 K of noise at
every circuit temperature in ngspice 45, and the noise figure would then have read about 0.3 dB
high. A scratch sweep showed that the resistor's noise temperature is 300.15 K plus its temp
value, whatever .temp says, while dtemp follows the circuit temperature.

The fix sets temp=-10.15, which gives 290.00 K at -20, 27 and 85 C. The bench also runs a twin
50 ohm resistor with the same setting into an open node, and tcl/post_noise.tcl stops with an
error unless its noise gives 290 K within 0.5 K, so a different ngspice cannot pass unnoticed.

Run: `signoff sim signoff/gimclamp.toml noise --corner tt` (and slow, fast).
