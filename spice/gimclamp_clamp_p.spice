.subckt gimclamp_clamp_p PAD VDD
* 132 drain islands in an 11 x 12 waffle at 1.54 um pitch, with the island geometry of
* clamp_n. Four devices of W = 0.30 um an island.
* ad, pd: a quarter of the island (0.174 um2, 1.20 um of gate edge, 0.56 um of STI edge).
* as, ps: half of a 0.38 um source segment between two rings (0.114 um2, 1.36 um).
* L = 0.36 um, the least that the kit's layout rules recommend for I/O devices (section 6.8).
xm PAD VDD VDD VDD sg13_lv_pmos w=0.3u l=0.36u ad=0.0435p as=0.057p pd=0.44u ps=0.68u m=528
.ends gimclamp_clamp_p
