Design review
=============

The plan for gimclamp was reviewed before design work by reviewers who had no part in it. They
worked cases by hand against the kit's model cards and simulated nothing. A second reading of the
plan and the specification added the cases S1 and S2. The table keeps each finding with its
failing case, severity, the fix or the reason for none, and the test or run that covers it.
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
     - One device per drain island in the schematic, with contact and spreading resistance per
       island as the kit's Rparasitic. The 0.2 layout must extract the same device count.
     - Recorded run ``make r1``: esd_pos and esd_neg at 1, 10, 105 and 210 devices of the same
       width and area (doc/runs/r1_split.md). The extracted device count waits for the 0.2 layout.
   * - R2
     - An ESD bench with a supply source returns the positive zap through that source, so the pad
       reads about 2.4 V even with a dead rail clamp.
     - high
     - The ESD decks have no supply, RF or IREF source. VDD sees only the chip's decoupling and
       wiring.
     - Planted fault ``rail_clamp_trigger`` (tests/faults/rail_clamp_trigger.patch) holds the
       clamp NMOS off and must fail spec:esd_positive in every ``signoff run``.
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
     - esd_pos prints the pad peak, which is clamp_n's drain-source voltage (3.59 V at 27 C and
       3.83 V at 85 C, doc/runs/r3_esd_temperature.md).
   * - R5
     - With a 1 us trigger time constant a 1 us power-up turns the clamp on hard for microseconds.
     - low
     - Trigger time constant of 0.3 to 0.5 us, and the surge is printed.
     - ramp prints i_surge_ma and tran prints i_peak_ma at every corner, recorded in
       doc/runs/r5_ramp.md.
   * - R6
     - At slow process, 1.0 V and -20 C the cascode's gate-source voltage leaves M1 near the edge
       of saturation, and DIBL moves the mirror ratio.
     - medium
     - The bias stacks a unit of M2 over the mirror unit, and M2 is wider than M1.
     - sparam prints the operating points of M1, M2 and the bias unit at every corner and on
       the 30 slow samples, recorded in doc/runs/r6_operating_point.md. The unit's M2 runs in
       triode at tt and fast, so the ratio moves from 46.5 to 50.2 between corners. Both sides
       match at slow, where M1 sits 74 mV above its vdsat.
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
     - Release 1.0 (model bench). Listed in signoff/pending.
   * - R10
     - The card adds a fringe of about 0.2 fF (NMOS) and 0.1 fF (PMOS) for each single-finger
       device, about 48 fF over 105 islands on each clamp.
     - medium
     - The budget carries the fringe, and the island count is the lever for this row and R1.
     - clampcap (row clamp_capacitance) in every ``signoff run``, recorded in
       doc/runs/r10_r11_clampcap.md. The extracted figure waits for the 0.2 layout.
   * - R11
     - The smallest contacted island gives a waffle saving near 15% against a stripe of equal
       width, below the 20% stretch goal.
     - low
     - None. The stretch row stays printed with its figure.
     - clampcap prints waffle_saving_pct (row waffle_saving, stretch).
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
     - Not built yet. The 0.2 layout must put ring corners and gate links over field oxide, and
       the schematic's device count, width and capacitance are then redone from one small array
       taken through DRC, LVS and extraction.
     - Listed in signoff/pending until the array is drawn.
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
     - esd_pos prints vpad_peak_v, which is clamp_n's drain-source voltage. Listed in
       signoff/pending as clamp_n_breakdown.
