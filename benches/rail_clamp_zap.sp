gimclamp rail clamp alone, 1.33 A zap current into the unpowered VDD

.include spice/gimclamp_decap.spice

* CHIP DECOUPLING
xdecap vdd 0 gimclamp_decap

* ZAP CURRENT
* 1.33 A is the HBM peak of 2 kV through 1500 ohm. It rises in 10 ns, stays 40 ns so the
* clamp settles, then falls with the 150 ns HBM time constant.
izap 0 vdd pwl(0 0 10n 1.33 50n 1.33 200n 0.489 350n 0.180 500n 0.066 800n 0.009 1.2u 0)

* DUT
xdut vdd 0 gimclamp_rail_clamp

.save v(vdd)
.tran 0.1n 3u 0 0.5n uic

.meas tran v_clamp_v max v(vdd) from=20n to=50n
.end
