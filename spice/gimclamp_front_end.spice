* gimclamp protected LNA front end, top level

.subckt gimclamp_front_end RFIN RFOUT IREF VDD VSS

* PAD AND PAD CLAMPS
xpad RFIN pad VDD VSS gimclamp_pad

* RAIL CLAMP
* VDD bus from the pad clamp to the rail clamp, and its return on VSS
xrvdd_bus VDD vdd_rail Rparasitic r=0.25
xrvss_bus vss_rail VSS Rparasitic r=0.3
xrail vdd_rail vss_rail gimclamp_rail_clamp

* LNA AND BIAS
xlna pad RFOUT vbias vcas VDD VSS gimclamp_lna
xbias IREF vbias vcas VSS gimclamp_bias
xcvbias vbias VSS cparasitic c=20f
xcvcas vcas VSS cparasitic c=20f
xcout RFOUT VSS cparasitic c=15f

.ends gimclamp_front_end
