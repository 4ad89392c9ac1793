* gimclamp protected LNA front end, top level

.subckt gimclamp_front_end RFIN RFOUT IREF VDD VSS VSSRF

* PAD AND PAD CLAMPS
xpad RFIN pad VDD VSS gimclamp_pad

* RAIL CLAMP
* The VDD and VSS buses between the pad clamps and the rail clamp belong to the level above and
* are not drawn, so their values are estimates. The clamp's own drain and source paths, from its
* TopMetal1 bands to the fingers, are worked from the drawn cell with the kit's typical values.
xrvdd_bus VDD vdd_bus Rparasitic r=0.25
xrrail_drain vdd_bus vdd_rail Rparasitic r=0.0162     ; mohm: Cont 2.9, Via1 1.9, Via2 4.5, Via3 1.0, Via4 1.0, TopVia1 0.9, Metal1 0.9, Metal2 2.2, bands 0.9
xrail vdd_rail vss_rail gimclamp_rail_clamp
xrrail_source vss_rail vss_bus Rparasitic r=0.0162    ; mohm: Cont 2.9, Via1 1.9, Via2 4.5, Via3 1.0, Via4 1.0, TopVia1 1.0, Metal1 0.9, Metal2 2.2, bands 0.8
xrvss_bus vss_bus VSS Rparasitic r=0.3

* VSSRF CLAMP
* Ls returns to the board through VSSRF alone, so this clamp is the pin's only zap path to VSS.
* The straps from the VSSRF bond pad and to the VSS bus belong to the level above and are
* estimates. The clamp's own paths are worked from the drawn cell with the kit's typical values.
* Each device's drain path is drawn alike, and only one device conducts in each polarity. Its
* body current reaches VSS through the tap row under the VSS band, which stands for the source
* side.
xrvssrf_bus VSSRF vssrf_clamp Rparasitic r=0.1
xrvssrf_drain vssrf_clamp vssrf_drain Rparasitic r=0.1077   ; mohm: Cont 28.1, Via1 22.3, Via2 44.6, Via3 3.0, Via4 3.0, TopVia1 2.6, Metal1 1.7, Metal2 0.9, bands 1.7
xvssrf vssrf_drain vssrf_source gimclamp_vssrf_clamp
xrvssrf_source vssrf_source vssrf_vss Rparasitic r=0.0552  ; mohm, body tap row: Cont 14.4, Via1 14.3, Via2 14.3, Via3 3.2, Via4 3.2, TopVia1 4.5, bands 1.4
xrvssrf_vss_bus vssrf_vss VSS Rparasitic r=0.1

* LNA AND BIAS
xlna pad RFOUT vbias vcas VDD VSS VSSRF gimclamp_lna
xbias IREF vbias vcas VSS gimclamp_bias
xcvbias vbias VSS cparasitic c=20f
xcvcas vcas VSS cparasitic c=20f
xcout RFOUT VSS cparasitic c=15f

.ends gimclamp_front_end
