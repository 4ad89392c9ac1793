.subckt gimclamp_clamp_p PAD VDD
* 132 drain islands in an 11 x 12 waffle at 1.08 um pitch, the smallest that passes Cnt.f,
* with the island geometry of clamp_n. Four devices of W = 0.30 um an island.
* ad, pd: a quarter of the island (0.174 um2, 1.20 um of gate edge, 0.56 um of STI edge).
* as, ps: half of a 0.38 um source segment between two rings (0.114 um2, 1.36 um).
* Minimum length, because clamp_p holds at most the supply, or in a negative zap the clamp_n
* drop of under 2 V against a floating VDD.
xm PAD VDD VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.0435p as=0.057p pd=0.44u ps=0.68u m=528
.ends gimclamp_clamp_p
