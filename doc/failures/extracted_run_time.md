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
  faulted run at 85 C then stopped at 8.1 ns (node series), so that change was not kept.
- Waveforms of the faulted run at 85 C showed why it is hard to integrate. The trigger node
  follows VDD on the edge, so the clamp stays off while the pad rises to 9.17 V and VDD to
  7.97 V at 2.8 ns. The trigger node then sags below VDD, the hold timer charges, and near
  8 ns the clamp snaps on and pulls VDD from about 5 V to 1.9 V within a nanosecond. The snap
  looks regenerative, since the swapped capacitor couples the falling VDD back onto the trigger
  node and turns the driver on harder. The same late turn-on explains why the patch held to
  the rail clamp alone read the clean 1.38 V: that bench measures from 20 to 50 ns, after the
  snap, and its VDD peaked at 3.57 V near 8 ns outside that window.
- Fix: esd_pos sets rshunt=1e9 in place of 1e12. A 1 Gohm shunt at every node takes about
  1 nA a volt, nothing beside the zap's amperes. The faulted run then ended at 27 C (pad
  9.48 V, 302 s) and at 85 C (9.17 V, 319 s), and the clean pad peaks stayed at 3.4484 and
  3.6643 V with vdd_late_peak_v at 0.838 and 0.842 V. KLU with the same shunt also ended both
  faulted runs. itl4=100, or rshunt=1e10 with gmin=1e-10, still stopped at 1.04 us and 7.8 ns.
  esd_neg keeps rshunt=1e12, because no fault runs it.
- The noise deck sets rshunt=1e12, as the sparam deck already did. It is not in the
  configuration's spice options, because the tran deck at tt then stopped at 0.2 ps with a
  timestep too small at the replica's bias node.
- tran at tt: a run with 30 minutes allowed had not finished after 24 minutes, while slow and
  fast finished within 10. Copies of the written deck cut short at 0.3 us showed the cause:
  the iteration counts at tt and slow were alike (1202 and 1002 iterations, 76 and 75 rejected
  points), but ngspice's default sparse solver spent 178 of 214 s factoring the matrix at tt
  against 2 s at slow, about 0.15 s a factorisation. Why the sparse solver's ordering costs so
  much more at tt was not traced (a pivot order chosen from the tt values is the likely cause,
  not shown). With
  `.option klu` in the deck the same 0.3 us ran in 10 s with the node voltages equal to eight
  digits, and the whole deck at tt in 189 s: gain 16.68 dB, power 5.34 mW (the schematic at tt
  gave 5.34 mW). slow and fast on KLU gave 15.50 and 16.15 dB, 4.38 and 6.32 mW, as before.
  Only the tran deck takes KLU; the other decks were not rerun on it.

Runs: `signoff run signoff/gimclamp.toml`, `signoff sim signoff/gimclamp.toml esd_pos esd_neg
--corner tt -j 4 --samples 0`, `signoff sim signoff/gimclamp.toml tran --corner tt -j 1
--samples 0` (and `--corner slow`, `--corner fast` on KLU), and ngspice on copies of the
written decks, with `rusage all` for the solver's times.

## Release 1.3: the trigger fault stopped again

- Failing case: CI's fault run of rail_clamp_trigger on the Release 1.3 rail clamp stopped with
  "timestep too small" at 0.91 us (node charge) in esd_pos at 27 C, so signoff counted the fault
  as not caught. The 85 C run ended at 9.03 V.
- Cause: the faulted clamp still turns on late with a regenerative snap, and the blanking
  devices changed the extracted cell, so the default sparse solver lost the step again.
- Fix: esd_pos sets `.option klu` beside the 1 Gohm shunt. On copies of CI's decks the faulted
  runs ended at 9.256 V (27 C) and 9.032 V (85 C), and the good design read 3.524558 and 3.789389 V at 27 and
  85 C on KLU, the same seven digits as on the default solver, in about the same time (5 min
  each). gmin=1e-10 with KLU changed nothing.
