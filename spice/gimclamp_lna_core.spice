.subckt gimclamp_lna_core GATE SOURCE DRAIN VDD VSS

* INPUT DEVICE
* 48 fingers of 2.5 um, so the bias unit is one finger and the mirror is 1:48.
* 120 um rather than 80 um raises gm at 4.8 mA and keeps vdsat below the 0.29 V
* that the cascode leaves M1 at ss, 1.0 V, -20 C.
xm1 mid GATE SOURCE VSS sg13_lv_nmos w=120u l=0.13u ng=48

* CASCODE
xm2 DRAIN VDD mid VSS sg13_lv_nmos w=168u l=0.13u ng=48  ; 3.5 um fingers, wider than M1 for a lower VGS

.ends gimclamp_lna_core
