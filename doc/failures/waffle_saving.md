# Waffle clamp larger than the stripe clamp

clampcap printed waffle_saving_pct = -14.9 at tt: the 105-island waffle clamp_n is 116.8 fF and
the stripe of equal width 101.7 fF. The kit's NMOS card sets its outer gate fringe per finger
(cfrw = 2e-16/ng times the finger width), so each single-finger island adds about 0.3 fF, 31 fF
in all. A scratch run of one device with ng=105 and the waffle's junction geometry gave 85.4 fF,
16% below the stripe, so the junction saving is there and the card's fringe takes it back.

No fix in the schematic. Fewer, larger islands would cut the fringe but raise the forward drop
(R1), and folding the islands into one multi-finger instance would hide the device count that
the layout extracts. The stretch row stays printed as missed. Run:
`signoff sim signoff/gimclamp.toml clampcap --corner tt`.
