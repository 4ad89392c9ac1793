# Benches too slow with every block extracted

The first whole `signoff run signoff/gimclamp.toml` with all five drawn blocks in the benches
took 41 minutes and failed on time-outs, not on figures:

- esd_neg at tt and 85 C had not finished after 30 minutes (esd_neg at 27 C took 1100 s, and
  esd_pos about 320 s a temperature).
- tran at tt had not finished after its 10 minutes, so front_end_typical, front_end and power
  had no value. tran at slow and fast finished.
- noise at tt took over 18 minutes, because each of its analyses failed gmin stepping
  (singular at xdut.vbias) and fell back to source stepping.

Copies of the decks that signoff wrote showed where the time went. The first 300 ns of the
negative zap took over 3.5 minutes at reltol 1e-4, with many rejected steps, and 47 s at
reltol 1e-3 with the same pad peak to five digits. Putting the rail clamp or lna_core back on
its schematic alone did not cure it. The noise deck with rshunt=1e12 converged without
stepping and ran in 27 s (nf_db 1.486).

Fixes:

- The ESD decks set reltol to 1e-3. A run of both decks at tt took 5.4 minutes for all four
  temperatures, and the pad peaks moved by under 1 mV against the slow runs (esd_pos 3.4483
  and 3.6643 V, esd_neg 1.6215 V at 27 C).
- The planted rail clamp fault was no longer caught. With the clamp held off the pad runs to
  about 9.5 V, and the faulted esd_pos at 27 C stopped with a timestep too small at 7.7 ns
  (node series, the HBM network). A crash is no catch, so esd_positive went from pass to
  error, not to fail. reltol 1e-3, itl4, gmin, abstol and trapezoidal integration all stopped
  at the same instant. A 0.1 ns step limit or rshunt=1e12 carried a 50 ns copy through
  (9.49 V), and the ESD decks now set rshunt=1e12 beside reltol 1e-3. The whole faulted run at
  27 C then got past the peak but stopped at 1.04 us (node xdut.xpad.drain_p). gmin,
  trapezoidal integration and a 0.2 ns step limit did not help. abstol 1e-9 and vntol 1e-4
  carried the run at 27 C through the whole 5 us (pad 9.49 V), but in a whole signoff run the
  faulted run at 85 C then stopped at 8.1 ns (node series), so that change was not kept. The
  fault stays aimed at esd_positive and is listed as open. The same patch held to the rail clamp's own
  row (the clamp alone under a forced 1.33 A) read 1.38 V, the clean figure, which we have not
  explained, so no fault entry was added there.
- The noise deck sets rshunt=1e12, as the sparam deck already did. It is not in the
  configuration's spice options, because the tran deck at tt then stopped at 0.2 ps with a
  timestep too small at the replica's bias node.
- Not fixed: tran at tt. A run with 30 minutes allowed had not finished after 24 minutes,
  while slow and fast finish within 10. A shortened copy still showed 24 mV peak to peak on
  VDD at 1.3 us, after the supply ramp, which does not tell slow settling from a low-level
  ringing. The bench keeps its 10 minutes, and the three rows that read tran at tt are
  listed as open in signoff/pending until the cause is found.

Runs: `signoff run signoff/gimclamp.toml`, `signoff sim signoff/gimclamp.toml esd_pos esd_neg
--corner tt -j 4 --samples 0`, `signoff sim signoff/gimclamp.toml tran --corner tt -j 1
--samples 0`, and ngspice on copies of the written decks.
