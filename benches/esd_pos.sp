gimclamp +2 kV HBM-equivalent stress into the unpowered RF pad
.include spice/gimclamp_front_end.spice
.include spice/gimclamp_pad.spice
.include spice/gimclamp_lna.spice

* HBM NETWORK
.param hbm_resistance = 1500
.param hbm_inductance = 8.9u   ; --at both with the values of hbm_harsh.inc gives the harsh edge
* 100 pF charged to 2 kV, 1500 ohm, and 8.9 uH for a 10.0 ns 10-90% rise into a short.
* The tester has no other source, and VDD sees only the chip's own decoupling and wiring.
chbm charge 0 100p ic=2000
lhbm charge series {hbm_inductance}
rhbm series rfin {hbm_resistance}

* DUT
* IREF floats and RFOUT carries only the replica's gate pair and its bias resistor.
xdut rfin rfout iref vdd 0 vssrf gimclamp_front_end
rreplica_bias rfout 0 50k
xreplica_plus 0 rfout 0 0 sg13_lv_nmos w=20u l=0.13u ng=10
xreplica_minus 0 0 0 0 sg13_lv_nmos w=20u l=0.13u ng=10

.save v(rfin) v(vdd) v(xdut.xlna.gate) v(xdut.xlna.source) v(xdut.xpad.drain_n) v(xdut.xpad.source_n)
+ v(xdut.xpad.drain_p) v(xdut.xpad.source_p) v(xdut.xlna.xcore.mid) v(xdut.xlna.drain)
* The run goes on well past the rail clamp's release to catch any late rise of VDD from the
* HBM capacitor's last charge.
* reltol is 1e-3 to keep the extracted negative zap, which shares the setting, to a quarter of
* its time at 1e-4, with the same pad peak.
* The 1 Gohm shunt and KLU carry the planted trigger fault through the rail clamp's late
* turn-on, where ngspice otherwise stops with a timestep too small. With the blanked trigger the
* faulted run at 27 C still stopped at 0.91 us on the default solver; KLU ends it, and the good
* design reads the same peaks to seven digits on both solvers.
.option reltol=1e-3 rshunt=1e9 klu
.tran 0.1n 5u 0 0.5n uic

* PEAKS
* Every peak is taken from 1 ns on. The first nanosecond holds the pad's fast first step,
* which can ring M1's gate through Cin and Lg, so its peaks are printed apart.
.meas tran vpad_peak_v max v(rfin) from=1n
.meas tran vgs_m1_peak_v max par('abs(v(xdut.xlna.gate)-v(xdut.xlna.source))') from=1n
.meas tran vpad_start_peak_v max v(rfin) to=1n
.meas tran vgs_m1_start_peak_v max par('abs(v(xdut.xlna.gate)-v(xdut.xlna.source))') to=1n
.meas tran vgd_m1_peak_v max par('abs(v(xdut.xlna.gate)-v(xdut.xlna.xcore.mid))') from=1n
.meas tran vds_cascode_peak_v max par('abs(v(xdut.xlna.drain)-v(xdut.xlna.xcore.mid))') from=1n
.meas tran vdd_peak_v max v(vdd) from=1n
.meas tran vdd_late_peak_v max v(vdd) from=300n   ; two HBM time constants after the edge
.meas tran vclamp_n_peak_v max par('abs(v(xdut.xpad.drain_n)-v(xdut.xpad.source_n))') from=1n
.meas tran vclamp_p_peak_v max par('abs(v(xdut.xpad.drain_p)-v(xdut.xpad.source_p))') from=1n
.end
