# Waffle clamp larger than the stripe clamp

In Release 0.1 clampcap printed waffle_saving_pct = -14.9 at tt: the 105-island waffle clamp_n
was 116.8 fF and the stripe of equal width 101.7 fF. The kit's NMOS card sets its outer gate
fringe per finger (cfrw = 2e-16/ng times the finger width), so every single-finger device adds
its own fringe. A scratch run of one device with ng=105 and the waffle's junction geometry gave
85.4 fF, 16% below the stripe, so the junction saving is there and the card's fringe takes it
back.

The drawn waffle made this worse. Each island now extracts as four devices of W = 0.30 um, 528
single-finger devices in all, and the schematic follows it. At tt the saving is -25.5% on the
schematic and -22.1% on the extracted clamps, and -0.7% with Magic's doubled drain junction set
back to the drawn island (the V5 record and the R10/R11 record).

No fix in the design. Fewer, larger islands would cut the fringe but raise the forward drop
(R1), and folding the islands into one multi-finger instance would not be what the layout
extracts. The stretch row stays printed as missed. Run:
`signoff sim signoff/gimclamp.toml clampcap --corner tt`.
