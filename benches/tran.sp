gimclamp power-up and tone bench
.include spice/gimclamp_front_end.spice
.include spice/gimclamp_pad.spice
.include spice/gimclamp_lna.spice
.include benches/board.inc

.param tone_dbm = -40
.param tone_level = {tone_dbm}                              ; signoff sets tone_dbm by name (--at)
.param tone_emf = {sqrt(8*50*1e-3*pwr(10, tone_level/10))}  ; peak EMF for the available power

* SOLVER
* KLU in place of ngspice's default sparse solver. With every block extracted, the default
* solver spent 0.5 s factoring each time point at tt (178 s of 214 s for the first 0.3 us,
* against 2 s at slow with as many iterations), so the run never ended within its time-out.
* KLU gave the same node voltages to eight digits at 0.3 us and ran the whole deck in 3 minutes.
.option klu

* SUPPLY AND REFERENCE
vsupply board 0 pwl(0 0 1u {vdd})
xsupply board vdd vss vssrf board_supply
xreference iref 0 board_reference

* SOURCE
vsource emf 0 dc 0 sin(0 {tone_emf} 2.44e9 4u)   ; after the rail clamp has released
rsource emf rfin 50

* DUT
xdut rfin rfout iref vdd vss vssrf gimclamp_front_end
xreplica rfout vss board_replica

.control
save v(board) v(vdd) v(xdut.vdd_rail) v(iref) v(emf) v(rfout) i(vsupply)

* A tighter truncation error limit resolves the 2.44 GHz tone while the power-up keeps its
* long steps. At the default trtol=7 the fundamental reads 0.2 dB low, and a 2 ps step
* limit throughout takes minutes with the waffle clamps' 210 devices.
option trtol=0.3
tran 20p 4.0205u 0 10n

* RAIL CLAMP SURGE
* Current into the rail clamp, from the drop on the VDD bus wire at its own temperature
let bus_ohm = @r.xdut.xrvdd_bus.r1[resistance]*(1 + @r.xdut.xrvdd_bus.r1[tc1]*(@r.xdut.xrvdd_bus.r1[temp] - 27))
let bus_current = (v(vdd) - v(xdut.vdd_rail))/bus_ohm
meas tran bus_peak max bus_current from=0 to=3.9u
let i_peak_ma = 1e3*bus_peak
echo "i_peak_ma = $&i_peak_ma"

* POWER BEFORE THE TONE
meas tran supply_current avg i(vsupply) from=3.5u to=3.9u
meas tran supply_voltage avg v(board) from=3.5u to=3.9u
meas tran reference_voltage avg v(iref) from=3.5u to=3.9u
let power_mw = 1e3*(-supply_current*supply_voltage + 100e-6*reference_voltage)
echo "power_mw = $&power_mw"

* GAIN AT THE FUNDAMENTAL
* 24 whole periods from 4.010 us, once the input and the tank have settled
let phase = 2*pi*2.44e9*time
let out_cos = v(rfout)*cos(phase)
let out_sin = v(rfout)*sin(phase)
let emf_cos = v(emf)*cos(phase)
let emf_sin = v(emf)*sin(phase)
meas tran out_c integ out_cos from=4.010u to=4.0198361u
meas tran out_s integ out_sin from=4.010u to=4.0198361u
meas tran emf_c integ emf_cos from=4.010u to=4.0198361u
meas tran emf_s integ emf_sin from=4.010u to=4.0198361u
let gain_db = 10*log10((out_c^2 + out_s^2)/(emf_c^2 + emf_s^2)) - 6
echo "gain_db = $&gain_db"
.endc
.end
