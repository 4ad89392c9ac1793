gimclamp rail clamp alone, power-up from a switched supply with no bulk capacitor
.include spice/gimclamp_decap.spice
.include benches/board.inc

* SUPPLY
* The charged board is switched onto the chip. Each case sets the source resistance and the
* ramp time in the control block below.
vsupply board 0 pwl(0 0 1u {vdd})
xsupply board vdd vss vssrf board_switched
xdecap vdd vss gimclamp_decap
vsense vdd clamp 0

* DUT
xdut clamp vss gimclamp_rail_clamp

.csparam vdd_supply = {vdd}
.save v(vdd) i(vsense)

.control
set ramps = ( 1e-9 1e-7 1e-6 1e-5 )
set sources = ( 0.1 2 10 )
set cases = 0
set i_late_ua = 0
set vdd_dip_mv = 0
set i_peak_ma = 0
set i2t_a2us = 0

* CASES
* Each case reads the clamp current and VDD from 10 us after the ramp's end for 4 us. A case
* that stops before the window's end is reported, and then no figure is printed. A 5 ns step
* runs every case of the rail clamp alone and reads the figures of a 2 ns step within 0.5%.
foreach source $sources
  foreach ramp $ramps
    alter @r.xsupply.rsource[resistance] = $source
    alter @vsupply[pwl] = [ 0 0 $ramp $&vdd_supply ]
    let window_start = $ramp + 10e-6
    let window_end = window_start + 4e-6
    tran 1n $&window_end 0 5n
    let reached = 0
    if length(time) > 0
      let reached = time[length(time) - 1]
    end
    if reached < window_end - 1e-12
      echo "error: the case of $source ohm and a $ramp s ramp stopped at $&reached s"
    else
      let i_clamp = i(vsense)
      let window = (time ge window_start) and (time le window_end)
      let late = vecmax(abs(i_clamp)*window)*1e6
      let vdd_high = vecmax(v(vdd)*window)
      let vdd_low = vecmin(v(vdd) + (1 - window)*10)
      let dip = (vdd_high - vdd_low)*1e3
      let peak = vecmax(abs(i_clamp))*1e3
      let energy = integ(i_clamp*i_clamp)
      let i2t = energy[length(energy) - 1]*1e6
      echo "case $source ohm, ramp $ramp s: late $&late uA, dip $&dip mV, settled $&vdd_high V, peak $&peak mA, i2t $&i2t A2us"

      * WORST OF THE CASES
      let worst = $i_late_ua
      if late > worst
        set i_late_ua = "$&late"
      end
      let worst = $vdd_dip_mv
      if dip > worst
        set vdd_dip_mv = "$&dip"
      end
      let worst = $i_peak_ma
      if peak > worst
        set i_peak_ma = "$&peak"
      end
      let worst = $i2t_a2us
      if i2t > worst
        set i2t_a2us = "$&i2t"
      end
      let count = $cases + 1
      set cases = "$&count"
    end
    destroy all
  end
end

* FIGURES
if $cases = 12
  echo "i_late_ua = $i_late_ua"
  echo "vdd_dip_mv = $vdd_dip_mv"
  echo "i_surge_peak_ma = $i_peak_ma"
  echo "i2t_a2us = $i2t_a2us"
else
  echo "error: only $cases of 12 cases ran to the end of their window"
end
.endc
.end
