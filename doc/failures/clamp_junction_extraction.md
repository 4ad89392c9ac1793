# Extracted waffle drain junction twice the drawn one

With the clamps drawn and listed with their layout, clampcap at tt read 292.1 fF against the
250 fF limit, while the schematic of the same islands reads 215.9 fF. Magic extracts each
island as four devices of W = 0.30 um, which is right, but gives each of them half of the
island's drain area and perimeter (0.087 um2 and 0.88 um). The four together then carry
0.348 um2 and 3.52 um against the drawn 0.174 um2 and 1.76 um.

A scratch rerun of the extracted clampcap deck with the drain shares set to a quarter of the
island read 242.5 fF, so the drawn clamps meet the limit and the miss of about 50 fF is the
extraction's. There is no fix in the design. The row stays judged on signoff's netlist, with a
'tool:' entry in the pending list that gives both figures (the V5 record). Run:
`signoff sim signoff/gimclamp.toml clampcap --corner tt`.
