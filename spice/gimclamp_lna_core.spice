.subckt gimclamp_lna_core GATE SOURCE DRAIN CASCODE VSS

* INPUT DEVICE
* 48 fingers of 2.5 um, so the bias unit is one finger and the mirror is 1:48.
xm1 mid GATE SOURCE VSS sg13_lv_nmos w=120u l=0.13u ng=48 rfmode=1

* CASCODE
* M2's source sits 0.28 to 0.43 V above its body, and the extra width offsets that body effect,
* so its VGS stays at or below M1's (0.650 against 0.669 V at tt, 0.712 against 0.750 V at slow).
xm2 DRAIN CASCODE mid VSS sg13_lv_nmos w=168u l=0.13u ng=48 rfmode=1  ; 3.5 um fingers

.ends gimclamp_lna_core
