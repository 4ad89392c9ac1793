gimclamp whole front end, power-up from a switched supply with no bulk capacitor
.include spice/gimclamp_front_end.spice
.include spice/gimclamp_pad.spice
.include spice/gimclamp_lna.spice
.include benches/board.inc

* SUPPLY AND REFERENCE
* The charged board is switched onto the chip. The control block sets the source resistance and
* the ramp time of each case. grid = 1 runs every case of the rail clamp's own power-up bench.
.param grid = 0
vsupply board 0 pwl(0 0 100n {vdd})
xsupply board vdd vss vssrf board_switched
xreference iref 0 board_reference

* SOURCE
rsource rfin 0 50

* DUT
xdut rfin rfout iref vdd vss vssrf gimclamp_front_end
xreplica rfout vss board_replica

* The VDD bus resistor carries the rail clamp alone, so its own current is read.
.save @r.xdut.xrvdd_bus.r1[i] v(vdd) v(vss)
.option klu
.csparam vdd_supply = {vdd}
.csparam grid_run = {grid}

.control
if grid_run > 0
  set ramps = ( 1e-9 1e-7 1e-6 1e-5 )
  set sources = ( 0.1 2 10 )
  set expected = 12
else
  set ramps = ( 1e-7 )
  set sources = ( 0.1 2 )
  set expected = 2
end
set cases = 0
set i_late_ua = 0
set vdd_dip_mv = 0
set i_peak_ma = 0
set i2t_a2us = 0

* CASES
* Each case reads the clamp current and VDD from 10 us after the ramp's end for 4 us. A case
* that stops before the window's end is reported, and then no figure is printed. The step is
* held to 3 ns, because with 5 ns ngspice stopped with "timestep too small" during the hold in
* two cases of the front end at fast. 2 ns reads the same figures at 1.4 times the CPU time.
foreach source $sources
  foreach ramp $ramps
    alter @r.xsupply.rsource[resistance] = $source
    alter @vsupply[pwl] = [ 0 0 $ramp $&vdd_supply ]
    let window_start = $ramp + 10e-6
    let window_end = window_start + 4e-6
    tran 1n $&window_end 0 3n
    let reached = 0
    if length(time) > 0
      let reached = time[length(time) - 1]
    end
    if reached < window_end - 1e-12
      echo "error: the case of $source ohm and a $ramp s ramp stopped at $&reached s"
    else
      let i_clamp = @r.xdut.xrvdd_bus.r1[i]
      let vdd_chip = v(vdd) - v(vss)
      let window = (time ge window_start) and (time le window_end)
      let late = vecmax(abs(i_clamp)*window)*1e6
      let vdd_high = vecmax(vdd_chip*window)
      let vdd_low = vecmin(vdd_chip + (1 - window)*10)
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
if $cases = $expected
  echo "i_late_ua = $i_late_ua"
  echo "vdd_dip_mv = $vdd_dip_mv"
  echo "i_surge_peak_ma = $i_peak_ma"
  echo "i2t_a2us = $i2t_a2us"
else
  echo "error: only $cases of $expected cases ran to the end of their window"
end
.endc
.end
