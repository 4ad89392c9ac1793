gimclamp model under a @polarity@ 2 kV HBM-equivalent stress into the unpowered pad
* HBM NETWORK
* 100 pF charged to @hbm_volts@ V, 1500 ohm, and 8.9 uH for a 10.0 ns 10-90% rise, as in the
* transistor zap benches.
chbm charge 0 100p ic=@hbm_volts@
lhbm charge series 8.9u
rhbm series rfin 1500

* DUT
* The model has no rail clamp or VSSRF clamp, so the drawn ones take VDD and VSSRF to VSS.
ndut rfin rfout iref vdd 0 vssrf gimclamp_model
.include "@card@"
xrvdd_bus vdd vdd_rail Rparasitic r=0.25
xrvss_bus vss_rail 0 Rparasitic r=0.3
xrail vdd_rail vss_rail gimclamp_rail_clamp
xvssrf_clamp vssrf 0 gimclamp_vssrf_clamp
rreplica_bias rfout 0 50k
xreplica_plus 0 rfout 0 0 sg13_lv_nmos w=20u l=0.13u ng=10
xreplica_minus 0 0 0 0 sg13_lv_nmos w=20u l=0.13u ng=10

.option reltol=1e-3 rshunt=1e12
.control
pre_osdi @osdi@
option numdgt=10
tran 0.1n 1u 0 0.5n uic
meas tran vpad_max max v(rfin)
meas tran vpad_min min v(rfin)
meas tran vdd_max max v(vdd)
.endc
.end
