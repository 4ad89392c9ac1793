gimclamp -2 kV HBM-equivalent stress into the unpowered RF pad against VSSRF
.include spice/gimclamp_front_end.spice
.include spice/gimclamp_pad.spice
.include spice/gimclamp_lna.spice

* HBM NETWORK
.param hbm_resistance = 1500
.param hbm_inductance = 8.9u   ; --at both with the values of hbm_harsh.inc gives the harsh edge
* 100 pF charged to -2 kV, 1500 ohm, and 8.9 uH for a 10.0 ns 10-90% rise into a short.
chbm charge 0 100p ic=-2000
lhbm charge series {hbm_inductance}
rhbm series rfin {hbm_resistance}

* DUT
* VSSRF is the return, and VDD and VSS float. The replica's gate pair and its bias resistor sit
* on the chip's VSS, and IREF floats.
xdut rfin rfout iref vdd vss 0 gimclamp_front_end
rreplica_bias rfout vss 50k
xreplica_plus vss rfout vss vss sg13_lv_nmos w=20u l=0.13u ng=10
xreplica_minus vss vss vss vss sg13_lv_nmos w=20u l=0.13u ng=10

* The floating pins need a DC path in ngspice, so every node gets 1 Gohm.
.option reltol=1e-3 rshunt=1e9

.control
save v(rfin) v(xdut.xlna.gate) v(xdut.xlna.source) v(xdut.xpad.drain_n) v(xdut.xpad.source_n) v(xdut.xpad.drain_p) v(xdut.xpad.source_p) v(xdut.xlna.xcore.mid) v(xdut.xlna.drain) v(xdut.vdd_rail) v(xdut.vss_rail) v(xdut.vssrf_drain) v(xdut.vssrf_source)

* The rail clamp holds for about 2.2 us, and by 3 us the HBM capacitor has discharged
* through 20 time constants, so nothing is left to move the pins after the release.
tran 0.1n 3u 0 0.5n uic

* PEAKS
* A failed meas prints zero, so the peaks come from vecmax once the run is known complete.
* Each is taken from 1 ns on. The first nanosecond holds the pin's fast first step,
* which can ring M1's gate through Cin and Lg, so its peaks are printed apart.
let last = length(time) - 1
if time[last] < 2.999e-6
  echo "error: transient stopped before 3 us"
else
  let after = time ge 1e-9
  let before = 1 - after
  let vpin_peak_v = vecmax(abs(v(rfin)) * after)
  let vpin_start_peak_v = vecmax(abs(v(rfin)) * before)
  let vgs_m1_start_peak_v = vecmax(abs(v(xdut.xlna.gate) - v(xdut.xlna.source)) * before)
  let vgs_m1_peak_v = vecmax(abs(v(xdut.xlna.gate) - v(xdut.xlna.source)) * after)
  let vgd_m1_peak_v = vecmax(abs(v(xdut.xlna.gate) - v(xdut.xlna.xcore.mid)) * after)
  let vds_cascode_peak_v = vecmax(abs(v(xdut.xlna.drain) - v(xdut.xlna.xcore.mid)) * after)
  let vclamp_n_peak_v = vecmax(abs(v(xdut.xpad.drain_n) - v(xdut.xpad.source_n)) * after)
  let vclamp_p_peak_v = vecmax(abs(v(xdut.xpad.drain_p) - v(xdut.xpad.source_p)) * after)
  let vrail_clamp_peak_v = vecmax(abs(v(xdut.vdd_rail) - v(xdut.vss_rail)) * after)
  let vvssrf_clamp_peak_v = vecmax(abs(v(xdut.vssrf_drain) - v(xdut.vssrf_source)) * after)
  echo "vpin_peak_v = $&vpin_peak_v"
  echo "vgs_m1_peak_v = $&vgs_m1_peak_v"
  echo "vgd_m1_peak_v = $&vgd_m1_peak_v"
  echo "vds_cascode_peak_v = $&vds_cascode_peak_v"
  echo "vpin_start_peak_v = $&vpin_start_peak_v"
  echo "vgs_m1_start_peak_v = $&vgs_m1_start_peak_v"
  let vgs_m1_worst_v = max(vgs_m1_peak_v, vgs_m1_start_peak_v)
  echo "vgs_m1_worst_v = $&vgs_m1_worst_v"
  echo "vclamp_n_peak_v = $&vclamp_n_peak_v"
  echo "vclamp_p_peak_v = $&vclamp_p_peak_v"
  echo "vrail_clamp_peak_v = $&vrail_clamp_peak_v"
  echo "vvssrf_clamp_peak_v = $&vvssrf_clamp_peak_v"
end
.endc
.end
