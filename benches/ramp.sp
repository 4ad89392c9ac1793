* gimclamp supply ramp, rail clamp leakage and power-up surge
.include spice/gimclamp_front_end.spice
.include spice/gimclamp_pad.spice
.include spice/gimclamp_lna.spice
.include benches/board.inc

* SUPPLY AND REFERENCE
vsupply board 0 pwl(0 0 1u {vdd})
xsupply board vdd vss vssrf board_supply
xreference iref 0 board_reference

* SOURCE
rsource rfin 0 50

* DUT
xdut rfin rfout iref vdd vss vssrf gimclamp_front_end
xreplica rfout vss board_replica

* The VDD bus resistor carries the rail clamp alone, so its own
* current is read, with the kit's temperature coefficient already applied.
.save @r.xdut.xrvdd_bus.r1[i]

* KLU, as in the tran deck: with the extracted blocks the default sparse solver spends most of
* the run factoring at tt.
.option klu

.control
tran 2n 11u
let i_rail = @r.xdut.xrvdd_bus.r1[i]
let last = length(time) - 1
if time[last] < 10.999e-6
  echo "error: transient stopped before 11 us"
else
  let i_clamp_ua = i_rail[last]*1e6
  let surge_window = time le 2e-6
  let i_surge_ma = vecmax(i_rail*surge_window)*1e3
  echo "i_clamp_ua = $&i_clamp_ua"
  echo "i_surge_ma = $&i_surge_ma"
end
.endc
.end
