.subckt gimclamp_bias IREF VBIAS CASCODE VSS

* MIRROR UNIT
* One finger of M2 over one finger of M1, so the unit's M1 sees the drain voltage of the core's
* M1 while its M2 stays saturated.
xm2u IREF CASCODE mid VSS sg13_lv_nmos w=3.5u l=0.13u ng=1
xm1u mid IREF VSS VSS sg13_lv_nmos w=2.5u l=0.13u ng=1

* CASCODE GATE CLAMP
* Three wide diodes hold the cascode gate under VGS1 + VGS2 less a saturation voltage, so the
* unit's M2 stays out of triode at tt and fast. At slow and 1.0 V their three gate voltages
* exceed VDD, and rcas leaves the gate within a few millivolts of VDD (0.996 V in sparam at
* slow) for M1's headroom.
xmclamp_top CASCODE CASCODE clamp_upper VSS sg13_lv_nmos w=40u l=0.13u ng=1
xmclamp_mid clamp_upper clamp_upper clamp_lower VSS sg13_lv_nmos w=40u l=0.13u ng=1
xmclamp_bottom clamp_lower clamp_lower VSS VSS sg13_lv_nmos w=40u l=0.13u ng=1

* RF BYPASS
* rfilt keeps the bypass from loading the diode node, and Cbyp holds VBIAS quiet against the
* 20 kohm Rb at 2.44 GHz.
xrfilt IREF VBIAS VSS rppd w=0.5u l=8u  ; about 4 kohm
xcbyp VBIAS VSS cap_cmim w=50u l=50u    ; 3.75 pF, 17 ohm at 2.44 GHz against Rb's 20 kohm

.ends gimclamp_bias
