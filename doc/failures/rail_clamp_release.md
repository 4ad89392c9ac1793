# Rail clamp released before the HBM capacitor was empty

The Release 0.1 rail clamp drove its NMOS through an inverter from one RC trigger of about
0.4 us. In esd_pos at tt the pad peak was fine, but VDD rose again after the current peak and
reached 2.46 V (27 C) at 1.36 us, and 2.96 V with the passives at bcs.

The trigger node charges towards VDD, which sits near 1.2 V while the clamp conducts. We ran the
deck that signoff wrote for esd_pos at tt and 27 C by hand in ngspice, on the schematic, to 5 us
with the trigger, gate and HBM capacitor nodes saved. The clamp gate fell from 1.45 V at 60 ns
to 0.78 V at 300 ns and 0.49 V at 540 ns, while the HBM capacitor still held 52 V. The clamp
let go, and the rest of the charge went into the 40 pF on VDD, which held 2.4 V to the end of
the run.

A longer time constant alone does not help. Emptying the HBM capacitor takes about 1.5 us, the
same as the 1 us supply ramp plus its settling, so a trigger that holds that long also fires on
every power-up (design review R5).

The fix splits the trigger from the hold time:

- a 50 ns RC trigger fires on the zap's edge and lags a 1 us ramp by only about 60 mV
- on that edge a PMOS charges a 5.4 pF hold node to VDD, and 420 kohm of rppd discharges it
  over about 2 us
- the clamp gate is driven by a NAND of the trigger and the inverted hold node, so either one
  turns the NMOS on
- the hold node is not fed back to the trigger, so the circuit can't latch on at power-up

With the new clamp, esd_pos at tt gives vdd_late_peak_v = 0.84 V. The figures and runs are in
the record of the rail clamp hold (V3).
