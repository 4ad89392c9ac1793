.subckt gimclamp_lna_core GATE SOURCE DRAIN CASCODE VSS

* INPUT DEVICE
* 48 fingers of 2.5 um, so the bias unit is one finger and the mirror is 1:48.
xm1 mid GATE SOURCE VSS sg13_lv_nmos w=120u l=0.13u ng=48 rfmode=1

* CASCODE
xm2 DRAIN CASCODE mid VSS sg13_lv_nmos w=168u l=0.13u ng=48 rfmode=1  ; 3.5 um fingers, wider than M1 for a lower VGS

.ends gimclamp_lna_core
