.subckt gimclamp_clamp_n_stripe PAD VSS
* Same width (400 x 0.30 um) and length as clamp_n in 20 fingers of 6.0 um, with the
* kit's stripe junction formulas (as = 0).
xm PAD VSS VSS VSS sg13_lv_nmos w=120u l=0.5u ng=20
.ends gimclamp_clamp_n_stripe
