gimclamp VSSRF clamp alone, 1.33 A of zap current into VSSRF in each polarity

* ZAP CURRENT
* 1.33 A is the HBM peak of 2 kV through 1500 ohm. It rises in 10 ns, stays 40 ns so the
* clamp settles, then falls with the 150 ns HBM time constant.
izap_positive 0 positive pwl(0 0 10n 1.33 50n 1.33 200n 0.489 350n 0.180 500n 0.066 800n 0.009 1.2u 0)
izap_negative negative 0 pwl(0 0 10n 1.33 50n 1.33 200n 0.489 350n 0.180 500n 0.066 800n 0.009 1.2u 0)

* DUT
* One copy for each polarity, with VSS on ground
xpositive positive 0 gimclamp_vssrf_clamp
xnegative negative 0 gimclamp_vssrf_clamp

.save v(positive) v(negative)
.tran 0.1n 1u 0 0.5n uic

.meas tran v_positive_v max v(positive) from=20n to=50n
.meas tran v_negative_v max par('-v(negative)') from=20n to=50n
.end
