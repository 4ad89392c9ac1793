.subckt gimclamp_bias IREF VBIAS CASCODE VSS

* MIRROR UNIT
* One finger of M2 over one finger of M1. At ss and 1.0 V the unit M1 then sees the drain
* voltage of M1 in the core, where the headroom is least.
xm2u IREF CASCODE mid VSS sg13_lv_nmos w=3.5u l=0.13u ng=1
xm1u mid IREF VSS VSS sg13_lv_nmos w=2.5u l=0.13u ng=1

* RF BYPASS
xrfilt IREF VBIAS VSS rppd w=0.5u l=8u  ; about 4 kohm, isolates the bypass from the diode node
xcbyp VBIAS VSS cap_cmim w=50u l=50u    ; 3.75 pF

.ends gimclamp_bias
