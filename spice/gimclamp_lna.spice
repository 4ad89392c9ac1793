.subckt gimclamp_lna IN OUT VBIAS CASCODE VDD VSS VSSRF

* INPUT MATCH
* Cin is in series with the gate capacitance, so Lg is sized with both. Lg's substrate
* capacitance and the ground damping below pull the resonance down, so Lg is 8.8 nH.
xcin IN g0 cap_cmim w=60.5u l=60.5u                 ; 5.5 pF
xlg g0 gate VSS gimclamp_coil l=8.8n q=15 cp=40f csub=40f
xcgate gate VSS cparasitic c=10f                    ; gate wiring
xcgs gate source cap_cmim w=14.1u l=14.1u           ; 300 fF, with Cgs sets gm Ls / Ctot near 50 ohm
xls source VSSRF VSS gimclamp_coil l=0.3n q=10 cp=10f csub=6f   ; with the 0.4 nH VSSRF bond, the degeneration

* GATE CLAMPS
* Small devices hold M1's gate after Lg when the pad clamps pass a zap through Cin. The
* n-clamp returns to M1's source, so it holds the gate-source oxide itself. At 4 um each they
* add about 10 fF to the gate.
xmclamp_n gate VSSRF VSSRF VSS sg13_lv_nmos w=4u l=0.13u ng=2
xmclamp_p gate VDD VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2

* GATE BIAS
* 20 kohm is about 80 times the source's resistance seen at the gate at resonance, so its
* noise is small beside M1's.
xrb VBIAS gate VSS rppd w=0.5u l=38.5u              ; 20 kohm

* CORE
* The core's body and guard ring return to VSSRF with M1's source. On the VSS bond, M1's
* back gate saw the supply ring's bounce, and 2 nH on both supply bonds made the input
* unstable near 0.45 GHz.
xrgate gate gate_core Rparasitic r=1.228                 ; drawn gate access of M1: 48 finger ends 0.253, two bars fed from one end 0.976
xcore gate_core source drain CASCODE VSSRF gimclamp_lna_core

* GROUND DAMPING
* The VSSRF clamp puts about 1 pF between VSSRF and VSS, which rings with the two bonds near
* 5 to 6 GHz and gives the input a negative resistance there. 50 ohm across it damps that
* loop in every case of the package bench. It shares a little of the degeneration with the VSS
* bond, so Ls is 0.3 nH.
xrground VSSRF VSS VSS rsil w=4u l=24u              ; 50 ohm

* CASCODE GATE
* M2's gate is fed from VDD through rppd and returned to VSSRF by a MIM, so it sits on the
* same ground as M1's source and no bond wire lies in series with it.
xrcas VDD CASCODE VSS rppd w=0.5u l=10u             ; about 5 kohm
xccas CASCODE VSSRF cap_cmim w=40u l=40u            ; 2.4 pF

* OUTPUT TANK
* Rq loads the tank to a Q near 5, so the MIM corner spread costs about 1 dB at the band edges.
xld VDD drain VSS gimclamp_coil l=4n q=10 cp=30f csub=30f
xctank drain VDD cap_cmim w=23.8u l=23.8u           ; 850 fF
xrq drain VDD VSS rppd w=4u l=11.5u                 ; 760 ohm
xcdrain drain VSS cparasitic c=10f                  ; drain wiring
xcc drain coupled cap_cmim w=20u l=20u              ; 600 fF, about 0.3 dB into the mixer gate

* OUTPUT ISOLATION
* A small series resistor before the mixer gate. With chip VSS on its bond wire, both ports
* are nearly lossless near 5.6 GHz, and this loss at the output keeps mu above 1 there. It
* costs little gain because the mixer gate is a high impedance.
xrout coupled OUT VSS rsil w=1u l=6u                ; 50 ohm

* SUPPLY DECAP
xsupply_decap VDD VSS gimclamp_decap

.ends gimclamp_lna
