.subckt gimclamp_rail_clamp VDD VSS

* TRIGGER
* rppd near 100 kohm and 3.75 pF give a time constant of about 0.4 us, which holds the
* clamp through the 150 ns HBM decay and keeps the 1 us power-up surge short
xr VDD rc VSS rppd w=0.5u l=200u b=0       ; 400 squares, about 100 kohm
xc rc VSS cap_cmim w=50u l=50u             ; 2500 um2, about 3.75 pF

* INVERTER
xmp gate rc VDD VDD sg13_lv_pmos w=40u l=0.13u ng=8     ; charges the clamp gate within a few ns of the zap edge
* A narrow NMOS keeps the trip point high, so the clamp holds longer on a zap. Four times the
* width halves the power-up surge, but the clamp then releases earlier and VDD rises further
* while the residual HBM charge drains.
xmn gate rc VSS VSS sg13_lv_nmos w=10u l=0.13u ng=2     ; holds the gate low when powered

* CLAMP
* 2000 um takes 1.33 A at about 1.45 V with the gate at the rail (85 C), inside the 1.6 V budget
xmclamp VDD gate VSS VSS sg13_lv_nmos w=2000u l=0.13u ng=200   ; 10 um fingers

.ends gimclamp_rail_clamp
