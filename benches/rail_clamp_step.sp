gimclamp rail clamp alone, 100 mV step on a powered VDD

.include spice/gimclamp_decap.spice
.include benches/board.inc

* SUPPLY
* Ramp to vdd in 1 us, step by 100 mV in 10 ns at 20 us, from the switched supply of 0.1 ohm
* and the package. The board's bulk capacitor is left out so that the step keeps its edge.
* vsense reads the rail clamp's own current.
vsupply board 0 pwl(0 0 1u {vdd} 20u {vdd} 20.01u {vdd+0.1})
xsupply board vdd vss vssrf board_switched
xdecap vdd vss gimclamp_decap
vsense vdd clamp 0

* DUT
xdut clamp vss gimclamp_rail_clamp

.save i(vsense)
.tran 2n 30u 0 10n

.control
run
let last = length(time) - 1
if time[last] < 29.999e-6
  echo "error: transient stopped before 30 us"
else
  let i_clamp = i(vsense)
  let after_step = time ge 20e-6
  let i_step_peak_ua = vecmax(i_clamp*after_step)*1e6
  let i_step_settled_ua = i_clamp[last]*1e6
  echo "i_step_peak_ua = $&i_step_peak_ua"
  echo "i_step_settled_ua = $&i_step_settled_ua"
end
.endc
.end
