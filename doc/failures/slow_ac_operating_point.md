# The sparam operating point failed at slow

With the package model on both rails, the sparam deck at slow stopped with 'Transient op
failed, timestep too small'. Its explicit op converged through source stepping, but the .ac
run's own operating point then failed after gmin and source stepping. The noise deck, with
the same circuit, converged.

The deck now sets `option rshunt=1e12` before its op. Every node then has a 1 Tohm path to
ground, and the op converges without stepping. The tt figures with the extracted core were
unchanged to five digits (gain_db 15.869 dB, s11_db -14.332 dB).

With every block drawn and extracted, the noise deck at tt met the same trouble: each of its
analyses failed gmin stepping (singular at xdut.vbias) and took source stepping, and the run
lasted over 18 minutes. The same deck with rshunt=1e12 converged without stepping in 27 s and
read nf_db = 1.486. The noise deck now sets the option too. It is not in the configuration's
spice options, because the tran deck at tt then stopped at 0.2 ps with a timestep too small
at the replica's bias node.

Run: `signoff sim signoff/gimclamp.toml sparam --corner slow`, and a copy of the run's deck
with itl1=500, gmin=1e-10 or rshunt=1e12 (the last converged without stepping).
