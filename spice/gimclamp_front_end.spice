* gimclamp protected LNA front end, top level

.subckt gimclamp_front_end RFIN RFOUT IREF VDD VSS

* PAD CLAMPS
* pad and clamp wiring, top metal
xrpad RFIN pad Rparasitic r=0.25
xcpad pad VSS cparasitic c=10f
* Contact and spreading resistance is about 20 ohm an island, 0.19 ohm over 105 islands.
xrcontact_p pad drain_p Rparasitic r=0.19
xrcontact_n pad drain_n Rparasitic r=0.19
xclamp_p drain_p VDD gimclamp_clamp_p
xclamp_n drain_n vss_clamp gimclamp_clamp_n
xrvss_clamp vss_clamp VSS Rparasitic r=0.1

* RAIL CLAMP
* VDD bus from the pad clamp to the rail clamp, and its return on VSS
xrvdd_bus VDD vdd_rail Rparasitic r=0.25
xrvss_bus vss_rail VSS Rparasitic r=0.3
xrail vdd_rail vss_rail gimclamp_rail_clamp

* LNA AND BIAS
xlna pad RFOUT vbias VDD VSS gimclamp_lna
xbias IREF vbias VDD VSS gimclamp_bias
xcvbias vbias VSS cparasitic c=20f
xcout RFOUT VSS cparasitic c=15f

.ends gimclamp_front_end
