.subckt gimclamp_rail_clamp VDD VSS

* TRIGGER
* A short time constant fires on the zap's edge but lags a 1 us supply ramp by only 60 mV,
* so the 1 us and 10 us ramps and a 100 mV supply step leave the clamp off. A ramp of 100 ns or
* less can fire it once, like a zap.
xr VDD trigger VSS rppd w=0.5u l=100u b=0     ; 200 squares, about 50 kohm
xc trigger VSS cap_cmim w=25u l=25u           ; 625 um2, about 0.94 pF, 50 ns with the gate load

* HOLD TIMER
* The trigger charges the hold node within a few ns, and rppd discharges it over microseconds,
* so the clamp stays on until the HBM capacitor is empty. The hold is not fed back to the
* trigger, but the clamp's own release is, through VDD, so the blanking below keeps the
* release from starting a new hold.
xmset hold trigger VDD VDD sg13_lv_pmos w=10u l=0.13u ng=2   ; charges 5 pF to VDD within the edge
xchold hold VSS cap_cmim w=30u l=30u m=4                        ; 3600 um2, about 5.4 pF
xrhold hold VSS VSS rppd w=0.5u l=800u b=0                     ; 1600 squares, about 420 kohm, 2.2 us
xmpinv hold_n hold VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1
xmninv hold_n hold VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1

* BLANKING
* A PMOS ties the trigger to VDD while the hold runs and for about a microsecond after it. The
* clamp holds VDD below the supply while it conducts, so its release steps VDD up within
* nanoseconds through the supply and bond, and a free trigger takes that step for a new zap
* (a power-up with no bulk capacitor then refires every hold time). Both the rppd and the MIM
* of blank_n go to VDD, so blank_n follows VDD through that step and through the edge of a zap
* from 0 V, and only the hold node pulls it down.
xrblank VDD blank_n VSS rppd w=0.5u l=600u b=0                   ; 1200 squares, about 315 kohm
xcblank blank_n VDD cap_cmim w=30u l=30u                          ; 900 um2, about 1.35 pF, 420 ns with the rppd
xmnblank blank_pull hold VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1
xrpull blank_n blank_pull VSS rppd w=0.5u l=100u b=0              ; about 52 kohm, so the set PMOS fills the hold node before the blank starts
xmpblank trigger blank_n VDD VDD sg13_lv_pmos w=20u l=0.13u ng=4   ; carries the trigger MIM up with VDD's release step

* GATE DRIVER
* A NAND of trigger and hold_n, so a fresh edge or a running hold turns the clamp on.
xmptrigger gate trigger VDD VDD sg13_lv_pmos w=40u l=0.13u ng=8   ; charges the clamp gate within a few ns of the edge
xmphold gate hold_n VDD VDD sg13_lv_pmos w=10u l=0.13u ng=2       ; only holds the charged gate up
xmntrigger gate trigger stack VSS sg13_lv_nmos w=10u l=0.13u ng=2
xmnhold stack hold_n VSS VSS sg13_lv_nmos w=10u l=0.13u ng=2

* CLAMP
* 4000 um takes 1.33 A at 1.05 V (tt) and 1.12 V (slow) as drawn. The margin under the 1.6 V
* budget is kept for the pad clamps' drawn path resistance.
xmclamp VDD gate VSS VSS sg13_lv_nmos w=4000u l=0.13u ng=400   ; 10 um fingers

.ends gimclamp_rail_clamp
