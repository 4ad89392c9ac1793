# V5: extracted pad clamps against the drawn islands

Both pad clamps are waffles of 132 drain islands (11 columns, 12 rows). Each island is the
crossing of two 0.30 um active strips inside a poly ring with a 0.44 um hole, so each ring side
is one device of W = 0.30 um over one strip and the island is four devices. clamp_n has
L = 0.5 um at a pitch of 1.82 um, and clamp_p has L = 0.13 um at 1.08 um. The schematic is one
kit line with m=528 for each clamp.

The drawn island has a drain area of 0.174 um2 (the cross of both strips in the hole) and a
perimeter of 1.76 um (1.20 um of gate edge and 0.56 um of STI edge in the hole's corners). A
source segment between two rings is 0.38 um long, 0.114 um2 and 1.36 um, and serves two
devices. The segments at the strip ends serve one device each.

## Runs

`make layout` with GIMCLAMP_BLOCKS="clamp_n clamp_p clamp_n_stripe", then
`signoff extract signoff/gimclamp_clamp_n.toml` and the same for clamp_p. The figures below
are read from build/extracted/gimclamp_clamp_n.spice and gimclamp_clamp_p.spice.
`signoff run signoff/gimclamp_clamp_n.toml -j 2` and the same for clamp_p and the stripe gave
zero DRC errors and an LVS match.

## Devices

| figure | drawn, per device | schematic line | extracted clamp_n | extracted clamp_p |
|---|---|---|---|---|
| devices | 4 an island, 528 | m=528 | 528 | 528 |
| W (um) | 0.30 | 0.30 | 0.30 | 0.30 |
| L (um) | 0.5 / 0.13 | 0.5 / 0.13 | 0.5 | 0.13 |
| drain AD (um2) | 0.0435 | 0.0435 | 0.087 | 0.087 |
| drain PD (um) | 0.44 | 0.44 | 0.88 | 0.88 |
| source AS (um2), inner segment | 0.057 | 0.057 | 0.057 (482 devices) | 0.057 (482 devices) |
| source AS (um2), strip end | 0.102 | 0.057 | 0.102 (46 devices) | 0.102 (46 devices) |
| wiring, PAD to rail (fF) | | | 29.8 | 28.9, and 3.3 to substrate |

The device count, W and L agree with the drawn islands, so the R1 split of the schematic
(the R1 record) holds for the layout. The source shares agree as well. The schematic gives
every device the inner segment's share, and the 46 strip ends differ on the source side only,
which is tied to the body.

Magic gives each of the four devices round an island half of the island's area and perimeter,
so the extracted drain junction is twice the drawn one (0.348 um2 and 3.52 um an island
against 0.174 um2 and 1.76 um). The stripe clamp's drain columns are shared by two devices and
are split correctly (1.505 um2 and 8.3 um each, half of a 0.38 x 7.92 um column).

## Effect on the pad capacitance

clampcap at tt, `signoff sim signoff/gimclamp.toml clampcap --corner tt`:

| netlist | c_pad_ff | c_clamp_n_ff | c_clamp_n_stripe_ff | waffle_saving_pct |
|---|---|---|---|---|
| schematic (--schematic) | 215.9 | 126.6 | 100.9 | -25.5 |
| extracted, as signoff simulates it | 292.1 | 165.1 | 135.2 | -22.1 |
| extracted, drain AD and PD halved to the drawn island (scratch rerun of the same deck) | 242.5 | 136.1 | 135.2 | -0.7 |

The extracted clamps carry about 62 fF of drain wiring. Their devices lose about 35 fF of
gate overlap, because signoff runs extracted devices with pre_layout=0 (the card's lov falls
from 29 to 20 nm). Magic's doubled drain junction adds about 50 fF. With the drawn junction the pad meets the 250 fF limit by 7.5 fF. On the
netlist that signoff simulates, the clamp_capacitance row is missed.

The row stays judged on signoff's netlist. Its pending entry reads:

    gimclamp:spec:clamp_capacitance   tool: Magic extracts each waffle drain island of clamp_n and clamp_p as four devices and gives each of them half of the island's drain area and perimeter (ad=0.087p pd=0.88u against a drawn island of 0.174 um2 and 1.76 um), which doubles the extracted drain junction. clampcap at tt reads 292.1 fF on the extracted clamps and 242.5 fF with the drain shares of the drawn geometry (limit 250 fF).

## Open items

- The waffle metal carries the whole HBM current on Metal1 source lines of 0.30 um (clamp_n)
  and 0.16 um (clamp_p) and on 0.60 um Metal5 drain rows. The extraction has no resistance (parasitics "c"), and no current density
  check was run.
