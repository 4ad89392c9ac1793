gimclamp rail clamp alone, 100 mV step on a powered VDD

* SUPPLY
* Ramp to vdd in 1 us, step by 100 mV in 10 ns at 20 us. Regulator, bond wire and the chip's
* decoupling as in the front end. vsense reads the rail clamp's own current.
vsupply board 0 pwl(0 0 1u {vdd} 20u {vdd} 20.01u {vdd+0.1})
rregulator board bond 0.1
lbond bond wire 1n
rbond wire vdd 0.3
cbare vdd 0 2.4p
cdamp vdd damp 38p
rdamp damp 0 2.5
vsense vdd clamp 0

* DUT
xdut clamp 0 gimclamp_rail_clamp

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
