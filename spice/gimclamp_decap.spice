.subckt gimclamp_decap VDD VSS

* Most of the decap sits behind a damping resistor. The 38 pF rings with the VDD and VSS bonds
* at 0.4 to 0.6 GHz for 1 to 2 nH each, and 6 ohm is near the ring's sqrt(L/C) over that range.
xdecap VDD VSS cap_cmim w=40u l=40u                 ; 2.4 pF, local RF return
xcdamp VDD damp cap_cmim w=160u l=160u              ; 38 pF
xrdamp damp VSS VSS rsil w=10u l=7.5u               ; about 6 ohm

.ends gimclamp_decap
