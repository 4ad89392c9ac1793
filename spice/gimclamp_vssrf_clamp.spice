.subckt gimclamp_vssrf_clamp VSSRF VSS
* Each device conducts a zap mostly through its forward drain junction, about 93% of the
* current at 1.2 A, with its channel on beside it. PSP linearises the junction above about
* 1.5 mA an instance, so the forward drop follows the finger count.
* ad, pd: half of a 0.38 um column shared by two 2 um fingers, as the kit's generator draws it.
* L = 0.13 um: neither device sees more than the other's forward drop in reverse, about 1.1 V,
* and the short gate keeps the overlap capacitance down.

* NEGATIVE PIN
* n+ drain on VSSRF in the substrate on VSS, gate on VSS
xmn VSSRF VSS VSS VSS sg13_lv_nmos w=2u l=0.13u ad=0.38p as=0.38p pd=2.38u ps=2.38u m=200

* POSITIVE PIN
* p+ drain on VSSRF in an n-well tied to VSS, gate on VSS. A diode-connected NMOS would put its
* whole gate between the pins and still drop about 2.4 V at 1.2 A.
xmp VSSRF VSS VSS VSS sg13_lv_pmos w=2u l=0.13u ad=0.38p as=0.38p pd=2.38u ps=2.38u m=200

.ends gimclamp_vssrf_clamp
