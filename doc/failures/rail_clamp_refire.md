# Rail clamp refired on its own release

A power-up from a charged board switched onto the chip, with no bulk capacitor on the chip's
side, kept the Release 1.2 rail clamp on. A ramp faster than the 50 ns trigger fires the clamp,
as it should for any RC clamp. While it conducts, the clamp holds VDD below the supply by its
current through the source and bond resistance (near 0.5 V from 10 ohm, near 1.0 V from
0.1 ohm). When the hold timer lets go, VDD steps back up by 0.3 to 0.8 V within nanoseconds,
and the trigger takes that step for a new zap. The clamp then fires again for another hold
time, and so on for as long as the supply is there.

The cell's comment said that the timer could not latch because the hold node is not fed back
to the trigger. That missed the loop through VDD and the supply. The failing cases and their
figures are in the record "Z1: power-up of the rail clamp".

## Fix

The trigger is blanked while the hold runs and for about a microsecond after it:

- a 20 um PMOS ties the trigger node to VDD while its gate, blank_n, is low
- the hold node pulls blank_n down through a 4 um NMOS and 52 kohm of rppd, so the set PMOS
  fills the hold node before the blank starts
- blank_n returns to VDD through 315 kohm of rppd after the hold has ended, with a 1.35 pF MIM
  to VDD, so the blank outlasts VDD's release step and the trigger's own recovery
- both the rppd and the MIM of blank_n go to VDD, so blank_n follows VDD up at the edge of a
  zap from 0 V and through the release step, and the PMOS stays off at the start of a zap

A release slower than the trigger was considered first. A weak pull-down on the clamp gate
slows the release, but the 1 us supply ramp then couples about 0.4 V onto the gate through
the clamp's own gate-drain capacitance, and the specification's ramp row would carry a surge.

The power-up benches (rail_clamp_powerup and powerup) now hold the clamp current at most
100 uA and VDD within 20 mV of settled in a 4 us window from 10 us after each ramp. The zap
rows, the hold through the HBM decay and the 100 mV step are unchanged in the record.
