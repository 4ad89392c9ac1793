.subckt gimclamp_clamp_n PAD VSS
* 100 drain islands in a 10 x 10 waffle at 1.82 um pitch. Each island is a crossing of two
* 0.30 um active strips inside a poly ring with a 0.44 um hole, so every ring side is one
* device of W = 0.30 um and the island is four devices.
* ad, pd: a quarter of the island (0.174 um2 cross in the hole, 1.20 um of gate edge and
* 0.56 um of STI edge in the hole's corners).
* as, ps: half of a 0.38 um source segment between two rings (0.114 um2, 1.36 um).
* L = 0.5 um: in a positive zap this device holds the pad peak with its gate off, above the
* process's 2.0 V minimum BVDSS, which is given at 0.13 um. The ring takes the longer gate
* at a larger pitch and the same drain island.
xm PAD VSS VSS VSS sg13_lv_nmos w=0.3u l=0.5u ad=0.0435p as=0.057p pd=0.44u ps=0.68u m=400
.ends gimclamp_clamp_n
