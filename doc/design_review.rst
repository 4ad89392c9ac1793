Design review
=============

The plan for gimclamp was reviewed before design work by reviewers who had no part in it. They
worked cases by hand against the kit's model cards and simulated nothing. A second reading of the
plan and the specification added the cases S1 and S2. A review of the landed Release 0.1 reran
cases against its netlists and benches and added V1 to V6, which Release 0.2 fixes. The table
keeps each finding with its failing case, severity, the fix or the reason for none, and the test
or run that covers it.
Where the covering run belongs to a later release, the row says so. Results of the recorded runs
are in doc/runs/, each naming the bench and corner that made it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R1
     - The PSP junction has no series resistance and is linear above about 1.5 mA an instance, so
       the simulated forward drop of a clamp at 1.33 A follows its instance count (over 20 V for
       one device, about 1.35 V for 105). A waffle extracted as one device would look unsafe,
       and one split finely would look better than silicon.
     - high
     - The schematic has the drawn device count, four devices of W = 0.30 um for each drain
       island on one kit line with m. Since Release 1.1 clamp_n has 100 islands (m=400) and
       clamp_p 132 (m=528), with each clamp's drain and source path resistance worked from the
       drawing (X2) as the kit's Rparasitic.
     - Recorded run ``make r1``: esd_pos, esd_neg and clampcap at 1, 10, 132, 264 and 528
       devices of the same width and area (doc/runs/r1_split.md). The drawn pad clamps extract
       as 400 (clamp_n) and 528 (clamp_p) devices of W = 0.30 um, as esd_metal counts them
       round the drawn drain islands in every run.
   * - R2
     - An ESD bench with a supply source returns the positive zap through that source, so the pad
       reads about 2.4 V even with a dead rail clamp.
     - high
     - The ESD decks have no supply, RF or IREF source. VDD sees only the chip's decoupling and
       wiring.
     - Planted fault ``rail_clamp_trigger`` (tests/faults/rail_clamp_trigger.patch) holds the
       clamp NMOS off on the zap's edge and must fail spec:esd_positive in every ``signoff run``.
   * - R3
     - About 1.1 ohm of bus at 1.33 A drops 1.47 V at 27 C and 1.76 V at 85 C. Plain resistors
       carry no temperature coefficient, so a bench with them reads 0.3 V low.
     - medium
     - Every estimated wire is the kit's Rparasitic (TC1 3.53e-3/K). The budget is worked at
       85 C with a 4.5 V target and a rail clamp near 2000 um.
     - esd_pos at 27 and 85 C in every ``signoff run`` (row esd_positive), recorded in
       doc/runs/r3_esd_temperature.md.
   * - R4
     - clamp_n holds the whole positive pad peak from drain to source with its gate off, beyond
       the card's 1.6 V and the process's breakdown. PSP shows neither punch-through nor snapback.
     - medium
     - Reopened by S2. clamp_n now has L = 0.5 um.
     - esd_pos prints clamp_n's drain-source peak (vclamp_n_peak_v), 3.22 V at 27 C and 3.43 V
       at 85 C in the run record "Release 1.2 runs". Listed as clamp_n_breakdown.
   * - R5
     - With a 1 us trigger time constant a 1 us power-up turns the clamp on hard for microseconds.
     - low
     - Since V3 the trigger is a 50 ns RC that a 1 us ramp lags by about 60 mV, and a separate
       2 us hold timer keeps the clamp on after a zap. The surge is printed.
     - ramp prints i_surge_ma and tran prints i_peak_ma at every corner, recorded in
       doc/runs/r5_ramp.md (0.06 mA at fast on the extracted rail clamp, 58 mA in Release 0.1).
   * - R6
     - At slow process, 1.0 V and -20 C the cascode's gate-source voltage leaves M1 near the edge
       of saturation, and DIBL moves the mirror ratio.
     - medium
     - The bias stacks a unit of M2 over the mirror unit, and M2 is wider than M1.
     - sparam prints the operating points of M1, M2 and the bias unit at every corner and on
       the 30 slow samples, recorded in doc/runs/r6_operating_point.md. The unit's M2 still runs in
       triode at tt and fast with its gate on the cascode node of V1, so the ratio moves from
       46.5 to 50.2 between corners. Both sides match at slow, where headroom is least. Closed
       in Release 1.2 by the cascode gate clamp (row X10).
   * - R7
     - At a -30 dBm tone the output swings into M2's triode edge and the transient gain is read at
       the compression knee.
     - medium
     - Rq loads the tank to a Q near 5, and the transient tone is -40 dBm.
     - tran at tt and fast with -50, -45 and -40 dBm, recorded in doc/runs/r7_tone_level.md.
       The three gains agree within 0.02 dB and with sparam within 0.06 dB.
   * - R8
     - A 50 ohm port at the replica gate pulls its bias to 0 V and loads the tank, so S21 reads
       far below the real gain.
     - medium
     - Gain and S11 come from an .ac run with the 50 ohm source and only the replica load. mu
       comes from an .sp run whose second port is AC-coupled.
     - tcltest of ``rfmeas::s_from_y`` on known networks, and the replica gate's operating point
       printed by sparam.
   * - R9
     - A model gain fitted from the run it is compared with agrees by construction, and a signed
       error can meet a maximum by being negative.
     - medium
     - The model is fitted from block runs and compared with the whole front end, and the bench
       prints the magnitude.
     - tcltests of the gain error (20.0 and 20.8 dB in both orders give 0.8 dB). The model
       bench at tt, slow and fast gives 0.040, 0.062 and 0.014 dB (doc/runs/model_agreement.md).
       Planted fault ``tank_capacitor_size`` (tests/faults/tank_capacitor_size.patch) draws the
       tank capacitor at 28.3 um in place of 23.8 um and must fail spec:model_agreement in every
       ``signoff run``. By hand at tt the model bench read 6.31 dB with it.
   * - R10
     - The card adds a fringe of about 0.2 fF (NMOS) and 0.1 fF (PMOS) for each single-finger
       device, about 48 fF over 105 islands on each clamp.
     - medium
     - The budget carries the fringe, and the island count is the lever for this row and R1.
     - clampcap (row clamp_capacitance) in every ``signoff run``, recorded in
       doc/runs/r10_r11_clampcap.md: 215.9 fF on the schematic and 242.5 fF with the drawn drain
       junction. signoff's extracted netlist reads more, see V5.
   * - R11
     - The smallest contacted island gives a waffle saving near 15% against a stripe of equal
       width, below the 20% stretch goal.
     - low
     - None. The stretch row stays printed with its figure.
     - clampcap prints waffle_saving_pct (row waffle_saving, stretch): -25.5% on the schematic
       and -0.7% with the drawn drain junction, doc/runs/r10_r11_clampcap.md. Listed as missed.
   * - R12
     - Cin passes most of the pad transient to M1's gate, and Rb with the gate capacitance holds
       it, so M1 sees about 4 V on a positive zap.
     - medium
     - Small MOS clamps at M1's gate after Lg. Our own target for M1's peak gate-source voltage
       is 4.0 V.
     - esd_pos and esd_neg print vgs_m1_peak_v at 27 and 85 C, recorded in doc/runs/r12_gate.md.
   * - R13
     - With Cin of 2 pF the input resonates at 2.78 GHz and S11 misses -10 dB at 2.44 GHz.
     - low
     - Cin is 5 pF or more, and Lg is sized with Cin in series with the gate capacitance.
     - sparam and noise at tt (rows s11_typical, nf_typical).
   * - S1
     - A gate ring closed around a 0.38 um island inside one active area bends by 90 degrees over
       active, which the kit's rule Gat.f forbids, and its gate can't be contacted over active
       (Cnt.j). Rings linked across the source extract as one device, and corners over field
       oxide split each ring into four shorter devices.
     - high
     - The drawn waffle has 0.30 um active strips, a square ring with a 0.44 um hole whose
       corners lie over field, and rings merged into one poly plate contacted round the array.
       Each island is four devices, and the schematic follows it (V5).
     - A 3 by 3 array and then both full clamps through DRC and LVS in ``signoff run`` of
       signoff/gimclamp_clamp_n.toml and gimclamp_clamp_p.toml (doc/runs/v5_clamp_extraction.md).
   * - S2
     - In a positive zap clamp_n holds the pad peak with its gate off. If it breaks down and snaps
       back first, it takes the current in small unballasted islands, although no snapback is
       relied on. PSP shows neither effect, so esd_positive passes regardless.
     - high
     - Partly fixed. clamp_n has L = 0.5 um, which costs 0.04 fF of pad capacitance and 5 mV on
       the negative zap in clampcap and esd_neg runs. A longer channel is expected to remove the
       punch-through part of the breakdown, which PSP can't show. The kit's process
       specification gives a BVDSS of 2.0 V minimum only for W/L = 10/0.13 um, as a 10 nA/um
       leakage criterion, and no figure for longer channels, snapback or pulses. The positive
       peak of 3.6 to 3.8 V can't be budgeted under 2.0 V, because clamp_p's forward drop
       (1.4 V in the budget) and the rail clamp (about 1.4 V at 1.33 A in a block run) already
       take about 2.8 V. The case stays open.
     - esd_pos prints vpad_peak_v, which is clamp_n's drain-source voltage (3.45 V at 27 C
       and 3.66 V at 85 C on the extracted core). Listed in signoff/pending as
       clamp_n_breakdown.
   * - V1
     - With the chip's VSS behind a 0.5 nH bond wire, mu falls to 0.925 at 5.6 to 6.3 GHz, and
       with 2.5 nH on VDD |S11| exceeds 1 near 0.35 GHz. The printed mu_min of 1.002 sits at
       10 MHz, where it is 1/|S22| of the AC-coupled port.
     - high
     - benches/board.inc models both bond wires (1 nH and 0.3 ohm on VDD, 0.5 nH and 0.1 ohm on
       VSS), with the replica on the chip's VSS. M2's gate has its own node (vcas), fed from VDD
       by 5 kohm of rppd and bypassed by 2.4 pF to the local VSS, and the bias unit shares it. A
       50 ohm rsil before the mixer gate keeps mu above 1 near 5.6 GHz. A VSS bond of 2 nH or
       more was still unstable near 0.6 GHz (closed in Release 1.2, row X3), and mu_rf_min reads
       1.003 at 100 MHz for the same 1/|S22| reason (listed as mu_rf_min).
     - sparam at every corner prints mu_min and mu_rf_min on the package model. Recorded sweep
       of 0.5 to 3 nH on each rail at tt and fast (doc/runs/v1_package_sweep.md).
   * - V2
     - M1 and M2 ran in the kit's default rfmode=0, without gate resistance, substrate network
       or non-quasi-static terms. rfmode=1 moves the noise figure at tt from 1.43 to 2.46 dB.
     - high
     - M1 and M2 in rfmode=1. M1 keeps 48 fingers of 2.5 um, because the bias unit is one
       finger fed by the 100 uA reference. Wider fingers lowered the noise figure by up to
       0.3 dB but need 200 to 600 uA of reference. The kit's card does not divide rgo by the
       finger count, so the schematic (42 ohm of gate resistance) and the extracted core,
       simulated finger by finger (about 2.4 ohm), differ by about 0.9 dB. Traced in Release
       1.2 (row X10).
     - noise and sparam at every corner on the extracted core. The extracted lna_core's 96
       devices all carry rfmode=1 (doc/runs/v2_rf_mode.md).
   * - V3
     - The 0.4 us trigger released the rail clamp while the HBM capacitor still held charge,
       which VDD's decoupling then took. VDD peaked at 2.46 V (27 C) and 2.96 V (passives at
       bcs) near 1.37 us.
     - medium
     - A 50 ns trigger sets a 2 us hold timer (5.4 pF and 420 kohm of rppd) with no feedback to
       the trigger, so nothing can latch. A NAND of trigger and hold drives the NMOS (2000 um, and
       4000 um since Release 1.1).
     - esd_pos and esd_neg run 5 us and print vdd_late_peak_v (from 300 ns) at 27 and 85 C in
       every ``signoff run``, against our 1.32 V target. Recorded with the passives at wcs and
       bcs, a 100 mV supply step at fast (8.07 uA after 10 us) and a 20 ns power-up
       (doc/runs/v3_rail_clamp_hold.md).
   * - V4
     - The 8.9 uH that gives the specified 10 ns rise holds the HBM peak at 1.21 A instead of
       1.33 A.
     - low
     - None. The 10 ns source of the specification stays in CI.
     - Recorded run of esd_pos and esd_neg with a 2 ns rise (2 uH) at 27 and 85 C on the
       extracted clamps (doc/runs/v4_fast_edge.md).
   * - V5
     - A gate ring closed over active breaks the kit's rules, so the drawn island is four devices
       of W = 0.30 um, not one of 1.52 um, and Magic gives each of them half of the island's
       drain area, twice the drawn junction.
     - medium
     - The schematic follows the drawn island (132 islands then, m=528, each device with a quarter
       of the island's drain). The clamp rows stay judged on Magic's netlist, where clampcap
       misses 250 fF, and a 'tool:' row in signoff/pending gives that figure with the 242.5 fF
       of the drawn geometry. Our own row clamp_capacitance_drawn_junction (bench
       clampcap_drawn) stands in, with the pad-side junction of each extracted device set to
       the drawn share, measured on the built GDS since Release 1.1 (X6).
     - Extracted device count, W, AD and PD against the drawn islands, and clampcap on the
       extracted clamps (doc/runs/v5_clamp_extraction.md).
   * - V6
     - None. A clamp written as 105 generated lines can be one kit line with m.
     - low
     - Each pad clamp is one hand-written kit line with m (528 then, 400 on clamp_n since
       Release 1.1). The generator is gone.
     - The m=528 line and 528 separate lines agree to four digits in clampcap and both pad
       peaks (doc/runs/r1_split.md).

Review of Releases 0.2 and 1.0
------------------------------

A review measured the landed core with KLayout on the built GDS, the extracted netlists, copies
of the benches on the extracted core at tt, and the kit's process specification and layout
rules. Release 1.1 fixes X1, X2 and X6 to X8, and Release 1.2 fixes X3 to X5, X9 and X10. A
review of the plan for Releases 1.1 and 1.2 added Y1 to Y4; Y4 belongs to Release 1.1 and Y1
to Y3 to Release 1.2. Open parts of these rows stand in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - X1
     - Each pad clamp handed its whole zap to the level above through a 1.6 um Metal1 ring with
       no via up, and inside it through Metal1 source lines of 0.16 and 0.30 um, 0.6 um Metal5
       drain rows and one TopVia1 column. At 1.33 A these carried 34 to 415 times the kit's DC
       limits, the Metal5 rows rose about 270 K and the ring's corners would melt. The rail
       clamp's straps were fed at one end.
     - high
     - Both pad clamps are drawn by one waffle procedure. Each drain island climbs through one
       contact and one Via1, 2 x 2 vias at Via2 to Via4 and one TopVia1 into a TopMetal1 plate,
       which is the PAD pin. The sources join a Metal1 mesh of 0.52 um (clamp_n) and 0.48 um
       (clamp_p) lines that ends on all four sides in a ring climbing to Metal5 through via
       fields, and the Metal5 ring is the VSS or VDD pin. clamp_n went from 132 to 100 islands
       to pay for the wiring's capacitance. The rail clamp NMOS is 4000 um, and its drain and
       source straps climb through via arrays along the whole row into TopMetal1 bands, which
       are its pins.
     - Bench esd_metal in every ``signoff run`` walks each block's drawn zap path from the GDS
       and prints the worst rise at 2 and 4 kV and the factor over the DC limit. Own row
       esd_metal_rise, at most 100 K: 58.7 K (clamp_n source lines), 54.5 K on clamp_p, 5.4 K
       on the rail clamp. At 4 kV the pad clamps' source lines reach 318 and 289 K, which is
       printed and not a requirement. Records "X1: pad clamps redrawn for the zap" and "X1:
       rail clamp redrawn for the zap".
   * - X2
     - The pad subcircuit carried 0.15 ohm of drain path a clamp where the drawing gave about
       0.6 ohm, so the +2 kV pad peak at tt, 85 C read 3.66 V instead of 4.32 V. Extraction is
       capacitance only, so no bench saw it.
     - high
     - Every zap path of the pad subcircuit and the rail clamp's two straps are the kit's
       Rparasitic with the drawn sum worked beside the line: drains 358 and 273 mohm, sources
       141 and 123 mohm (clamp_n, clamp_p), rail clamp straps 16 mohm each. The bond pad's
       wiring and the buses between blocks are not drawn and stay estimates.
     - esd_pos and esd_neg at 27 and 85 C in every ``signoff run`` carry the drawn values:
       3.50 and 3.75 V positive, 1.93 and 2.05 V negative. Own row esd_path_resistance holds
       the netlist within 10% of the drawing. Recorded run ``make x2`` with the kit's high-end
       values reads 4.18 V and 2.54 V at 85 C (doc/runs/x2_max_resistance.md).
   * - X3
     - With 1 nH on the VSS bond, sparam at tt gives mu_min 0.987 at 0.68 to 0.75 GHz, and
       2 nH makes |S11| exceed 1. The README and datasheet said every row held to 1 nH.
     - high
     - Ls returns to the board through a pin of its own, VSSRF (0.4 nH, two parallel bonds or a
       down-bond), and the core's body, the cascode bypass and the n gate clamp sit on it. The
       damped decap has about 6 ohm. The coils' loss follows frequency. The VSSRF clamp's
       0.98 pF to VSS rang with the two bonds, so 50 ohm from VSSRF to VSS damps it, with Ls
       0.3 nH and Lg 8.8 nH for the match. board.inc states 1 nH on the VDD and VSS bonds.
     - Bench package in every ``signoff run``: each bond at 0.5, 1 and 2 nH with the others
       stated, then VDD and VSS at 2 nH together. Own row package_mu_min (at least 1) reads
       1.002 at every corner; the stretch row package_mu_rf_min (our 1.05) reads 1.005 to 1.034
       and is missed. Recorded sweep to 3 nH ``make x3`` (record "X3: the LNA on a real
       package"): VDD and VSS both at 3 nH are unstable.
   * - X4
     - The model's cubic term is fitted at the core's g3 zero and drops the quadratic term, so
       the LNA alone reads +15.7 dBm of IIP3 in the model against -5.9 dBm on the transistors.
       No transistor two-tone run exists.
     - medium
     - The model's channel current is a fourth-order polynomial in the gate-source and
       drain-source voltages, and its drain and gate charges third-order ones, fitted from the
       core's block run. All return through Ls, so second-order products feed the third-order
       ones as in the transistors.
     - Recorded two-tone run ``make two_tone`` on the transistor front end at tt, before the
       package retune: -8.04 dBm with the replica and -5.40 dBm into 50 kohm, against -8.08 and
       -5.33 dBm in the model (record "X4: distortion of the model and of the transistors").
       The same run at a tenth of reltol reads -9.82 dBm, so the tolerance check fails and is
       listed as two_tone_tolerance. The model reads -8.11 dBm on the retuned LNA (stretch
       row model_iip3, met).
   * - X5
     - ``make`` fails on a fresh clone without build/gds and stops at the first missed row.
     - medium
     - ``make`` builds the layout and the model, runs every bench of the configuration at tt
       and the mismatch run at slow, prints every table and fails only when a bench can't run
       (scripts/main_job.tcl).
     - tcltests in tests/main_job.test; ``make`` on a fresh clone, timed in the run record
       "Release 1.2 runs".
   * - X6
     - clampcap_drawn halved every pad-side ad and pd by a fixed 0.5, so a changed island or
       a changed Magic would give a wrong stand-in without warning.
     - medium
     - scripts/drawn_island.py measures the drawn drain islands of both waffles on the built
       GDS in the same run, and clampcap_drawn sets every pad-side ad and pd of the extracted
       clamps to that share and prints the scale. It fails when it can't measure.
     - clampcap_drawn in every ``signoff run`` (scale 0.5000 on both clamps, 241.02 fF).
       tcltests in tests/drawn_junction.test, among them a planted extraction at three times
       the drawn share that the correction follows, and missing or garbled GDS.
   * - X7
     - clamp_p had L = 0.13 um where the kit's layout rules (section 6.8) recommend at least
       0.36 um for I/O MOS, and held 1.7 to 1.9 V in a negative zap against a BVDSSP as small
       as 2.2 V.
     - low
     - clamp_p has L = 0.36 um, which added 0.15 V to the positive pad peak. In the new
       -2 kV RFIN-to-VDD zap it holds 3.56 V from drain to source at 85 C, which PSP can't
       show as breakdown, so it is listed like clamp_n.
     - clamp_p_forward in signoff/gimclamp_clamp_p.toml, esd_pos and the zap-mode benches at
       the new length. Listed as clamp_p_breakdown and clamp_n_breakdown.
   * - X8
     - The waffle saving was explained by the card's per-finger fringe, which holds only on the
       schematic, because the stripe also extracts as single fingers.
     - low
     - None in the design. The drawn island is the smallest legal one (Cnt.c, Gat.d and Cnt.f
       fix a 0.30 um strip and a 0.44 um hole). The pending row and the failure note carry the
       measured split. On the redrawn clamps the waffle is 36.6 fF above the stripe: Magic's
       doubled junction +22.0 fF, wiring +18.4 fF, drawn junction -4.3 fF, devices +0.5 fF.
     - Recorded run ``make x8`` (doc/runs/x8_waffle_saving.md). The stretch row stays printed
       as missed: -35.3% extracted, -14.1% with the drawn junction.
   * - Y4
     - Drawn path resistances typed by hand would drift from the drawing when widths change,
       with no bench to see it.
     - medium
     - esd_metal prints each path's drawn resistance and fails the own row
       esd_path_resistance when the netlist differs by more than 10%.
     - Planted fault ``half_drain_vias`` (tests/faults/half_drain_vias.patch) draws the drain
       stacks with two vias a level, which LVS passes. The drawn drain paths then read 19%
       above the netlist, and esd_path_resistance must fail in every ``signoff run``.
   * - X9
     - Neither planted circuit fault moved a figure of the model, and four of the model's
       resistances kept defaults copied from the pad subcircuit.
     - low
     - The model's pad and clamp resistances, clamp_p's source path among them, are read from
       a block run of the pad subcircuit. Planted fault ``bias_mirror_width`` types the bias
       unit's M1 ten times too wide, in a block that the model is fitted from.
     - Own row model_gain (model gain at least 10 dB at every corner, 14.42 dB at worst) and
       two fault entries of the same patch, failing model_gain and gain, in every ``signoff
       run``.
   * - X10
     - The bias unit's M2 was in triode (Vds 0.170 V against Vdsat 0.219 V at tt), so the
       mirror ratio moved 47.1 to 50.2. Several sizes had no reason beside them. M1's drawn
       gate resistance was not in the netlist, and 0.37 dB of the schematic-to-extracted noise
       gap was not traced.
     - low
     - Three 40 um diodes clamp the cascode gate, so the unit's M2 stays saturated (0.267
       against 0.210 V at tt, 0.235 against 0.230 V at fast) and the ratio holds 48.0 to 49.1.
       Reasons beside Rb, rfilt, Cbyp, the gate clamps, Cc and M2. M1's drawn gate access,
       1.228 ohm, is in series with the core.
     - sparam prints the unit's operating point at every corner. Recorded run
       ``tclsh scripts/x10_gate_resistance.tcl`` (record "X10: M1's drawn gate access and the
       noise figure"): the drawn access adds 0.02 dB, and the schematic split finger by finger
       reads 1.54 dB against 2.42 dB as one instance, so the gap follows the RF card's
       per-instance terms.
   * - Y1
     - A ground pin of its own for Ls would have no zap path.
     - high
     - vssrf_clamp, drawn: an NMOS and a PMOS of 200 fingers of 2 um back to back from VSSRF to
       VSS, with bands to TopMetal1 along the row whose whole band is each pin. Its drain and
       tap paths are worked from the drawing into the front end.
     - signoff/gimclamp_vssrf_clamp.toml (DRC, LVS, forward drop, capacitance). Zap modes at tt,
       85 C with own rows: VSSRF against VSS 1.51 and 1.44 V, RFIN against VSSRF 5.04 V (missed,
       listed as esd_rfin_vssrf_pos) and 3.57 V, M1's gate-source at most 3.55 V. esd_metal
       walks the block from the GDS and reads its pin shapes (22.1 K at 2 kV).
   * - Y2
     - A bond counted in Ls would cost the gain target at slow.
     - medium
     - The VSSRF return is 0.4 nH, and only 0.3 nH of Ls is on chip.
     - sparam at slow with the 30 mismatch samples: 13.73 to 14.25 dB, so our 14 dB target is
       missed in part of the samples and at fast (13.91 dB); the trade is the ground damping of
       X3, listed as gain_target_14db. The binding 10 dB row holds.
   * - Y3
     - No row could show a fault moving the model.
     - medium
     - Own row model_gain on the model, and the same patch in two fault entries.
     - Faults bias_mirror_width_model (fails model_gain) and bias_mirror_width (fails gain) in
       every ``signoff run``.

A review of the landed Release 1.1 reran the zap benches, solved each clamp's source side by
finite differences on the GDS and ran power-ups of the whole front end that no bench had made.
It added Z1 to Z8. A review of the plan for Release 1.3 added Q1 to Q5. Release 1.3 fixes all
of them on the design of Release 1.2.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - Z1
     - A 100 ns power-up from 0.1 ohm with no bulk capacitor kept the rail clamp refiring every
       1.0 us at about 0.5 A, because its release stepped VDD up and the 50 ns trigger took the
       step for a zap. Rerun on Release 1.2: refires every 1.013 us (0.1 ohm) and 1.28 us
       (2 ohm) on the front end at fast, and on every ramp of 100 ns or less on the rail clamp
       alone.
     - high
     - A PMOS ties the trigger to VDD while the hold runs and for about a microsecond after it.
       Its gate follows VDD up at a zap's edge, so the zap job is unchanged. The decap is a block
       of its own and board.inc gives a switched supply without bulk, so no bench types its own
       supply network. The comment that the timer can't latch is corrected.
     - rail_clamp_powerup (rail clamp alone, 0.1, 2 and 10 ohm, 1 ns to 10 us) and powerup
       (front end, 100 ns from 0.1 and 2 ohm), at tt, slow and fast, with rows of our own on the
       window current, the VDD dip and the integral of I squared (record "Z1: power-up of the
       rail clamp"). The zap rows and the ramp row hold, and rail_clamp_step reads 51 to 66 uA
       at its 100 mV step with no firing.
   * - Q1
     - A power-up grid on the whole front end would have doubled CI.
     - high
     - The grid runs on the rail clamp alone in its configuration; the front end runs the
       100 ns case from 0.1 and 2 ohm in CI and the whole grid as ``make powerup``.
     - CPU time on an idle machine: powerup 765 s for three corners with a 3 ns step,
       rail_clamp_powerup 544 s with 5 ns, 21.8 CPU-minutes added in all (record "Z1: power-up
       of the rail clamp").
   * - Q2
     - A row read at one instant passes a clamp that still refires.
     - high
     - The power-up rows read the largest clamp current and VDD's lowest value over a 4 us
       window from 10 us after the ramp's end, worst over every case.
     - powerup_clamp_current and powerup_vdd_dip, and the rail clamp's own pair, at every corner.
   * - Q3
     - A power-up firing heats the rail path more than the zap.
     - medium
     - The surge can't be bounded under the zap's 0.133 A2us without shortening the hold that
       the HBM decay needs, so the rail path is rated at a power-up budget of 2 A2us, above the
       worst of every run (1.647 A2us at ff with wcs passives). esd_metal rates every segment of
       the rail clamp's path at that budget, adiabatic, which errs high for a microsecond
       surge. The budget binds the VDD and VSS straps of the level above too (integration table).
     - Rows powerup_i2t and rail_clamp_powerup_i2t (at most 2 A2us) and esd_metal_rise_powerup
       (at most 100 K).
   * - Q4
     - rail_clamp_step typed its own decap and bond, with VSS on ideal ground.
     - medium
     - The decap is spice/gimclamp_decap.spice, used by the LNA and by the rail clamp's benches,
       and the bonds come from board.inc with VSS returned through its bond.
     - The failing cases were rerun on Release 1.2 before the fix (record "Z1: power-up of the
       rail clamp").
   * - Q5
     - The corners move the trigger and the clamp together, so the worst pairing never ran.
     - medium
     - None needed: every crossing meets the power-up rows.
     - ``make z1_crossings``: the rail clamp alone and the front end's 100 ns case at ff with wcs
       passives, 85 C, 1.32 and 1.0 V, and at ss with bcs passives, -20 C. The largest I2t,
       1.647 A2us, is the rail clamp alone at ff with wcs passives.
   * - Z2
     - clamp_n's VSS pin and clamp_p's VDD pin covered the bottom side of the Metal5 ring alone,
       while esd_metal took the current out on all four sides. With the exit at the drawn pin the
       source paths are 21% and 24% above the netlist's, and the worst mesh line 72.3 K.
     - medium
     - Each rail pin is drawn as four Metal5 pin shapes, one on every side of the ring, so the
       netlist's 141 and 123 mohm hold as drawn. Before it walks a block esd_metal reads the pin
       shapes from the same GDS and stops when they differ from the exit it assumes: the whole
       ring on the pad clamps, the whole plate for PAD, one pin on the whole band for the rail
       clamp and the VSSRF clamp.
     - tcltests on generated GDS files: a one-sided ring pin, a half-plate PAD pin, a half-band
       rail pin and a missing pin each stop the walk. A copy with the Release 1.1 pins stopped
       esd_metal while LVS still passed (record "Z2, Z4, Z7 and Q3: pins and heating of the drawn
       zap path").
   * - Z3
     - The hand-offs to the level above had no rated width, and the bus estimates carried about
       0.66 V of the +2 kV drop with no budget stated.
     - medium
     - An integration table in the datasheet: the least width and join of every hand-off at 2 and
       4 kV from esd_metal's own procs, and the bus budget with the pad peak's slope against it.
     - ``tclsh scripts/z3_handoff.tcl`` (record "Z3: hand-offs to the level above") and
       ``make z3`` (record "Z3: bus resistance budget of the positive zap"): 1.43 V per ohm at
       the mild edge and 1.76 V per ohm at the harsh edge, on Release 1.2's rail clamp.
   * - Z4
     - No planted fault made the metal rise fail; half_drain_vias is caught only by the path
       resistance.
     - medium
     - Planted fault clamp_n_source_mesh narrows clamp_n's source mesh lines from 0.52 to 0.36 um.
       LVS and esd_path_resistance pass it (3.85%), and esd_metal_rise must fail (135.1 K).
     - Fault entry clamp_n_source_mesh in every ``signoff run``. half_drain_vias stays.
   * - Z5
     - The zaps took the mildest edge of the HBM standard, printed no gate-drain peak of M1 and no
       drain-source peak of the cascode, and took the negative zaps' M1 figure from the first
       nanosecond.
     - medium
     - esd_pos_harsh and esd_neg_harsh take a 2 ns rise and 1.48 A into a short, from a network
       sized by hbm_calibration's own search (1311 ohm, 1.311 uH), with rows of our own. Every zap
       deck prints M1's gate-drain and the cascode's drain-source peaks, takes its peaks from 1 ns
       on and prints the first nanosecond apart. A run with the HBM capacitor uncharged moved no
       node, so the first-nanosecond peak is the zap's own first step ringing through Cin and Lg,
       and the gate rows read the larger of both windows.
     - Rows esd_positive_harsh, esd_negative_harsh and their gate rows at tt, 85 C, and
       hbm_harsh_peak and hbm_harsh_rise on the network (record "Z5: zaps at the harsh edge of the
       HBM waveform"). clamp_n_breakdown and clamp_p_breakdown take the harsh edge (3.84 and
       4.01 V). RFIN against VSSRF at the harsh edge misses our targets and is listed.
   * - Z6
     - IREF's status was unstated, and a +2 kV zap into it would reach the bias unit's gate.
     - low
     - The ports tables state that IREF is fed from the chip's own reference and never bonded, so
       it gets no clamp. A product that bonds it must add clamps and zap rows first.
     - The statement in the README and the datasheet.
   * - Z7
     - esd_metal printed only the worst segment of each block, so clamp_n's drain contact
       (57.7 K at 2 kV, 231 K at 4 kV) never showed.
     - low
     - esd_metal prints the worst line and the worst cut of each block at 2 and 4 kV, with the cut
       model's limits beside them.
     - esd_metal in every ``signoff run`` and its tcltests.
   * - Z8
     - R1's row said both pad clamps extract as 528 devices.
     - low
     - R1 now gives 400 on clamp_n and 528 on clamp_p.
     - esd_metal checks the device count round the drawn islands in every run.
