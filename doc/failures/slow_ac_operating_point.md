# The sparam operating point failed at slow

With the package model on both rails, the sparam deck at slow stopped with 'Transient op
failed, timestep too small'. Its explicit op converged through source stepping, but the .ac
run's own operating point then failed after gmin and source stepping. The noise deck, with
the same circuit, converged.

The deck now sets `option rshunt=1e12` before its op. Every node then has a 1 Tohm path to
ground, and the op converges without stepping. The tt figures with the extracted core were
unchanged to five digits (gain_db 15.869 dB, s11_db -14.332 dB).

Run: `signoff sim signoff/gimclamp.toml sparam --corner slow`, and a copy of the run's deck
with itl1=500, gmin=1e-10 or rshunt=1e12 (the last converged without stepping).
