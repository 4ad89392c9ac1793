gimclamp model two-tone transient on the board
.include benches/board.inc

* SUPPLY AND REFERENCE
vsupply board 0 {vdd}
xsupply board vdd vss vssrf board_supply
xreference iref 0 board_reference

* TWO TONES
* Each tone is @tone_dbm@ dBm available from 50 ohm. The window of 50 ns holds a whole
* number of periods of both tones and of their third- and fifth-order products.
vtone_low emf_low 0 dc 0 sin(0 @amplitude@ 2.44e9)
vtone_high emf emf_low dc 0 sin(0 @amplitude@ 2.46e9)
rsource emf rfin 50

* DUT
ndut rfin rfout iref vdd vss vssrf gimclamp_model
.include "@card@"
xreplica rfout vss board_replica

.control
pre_osdi @osdi@
set wr_singlescale
set wr_vecnames
option numdgt=10
shell rm -f @table@
tran 5p 70n 0 5p
linearize v(rfout) v(vss)
let out = v(rfout) - v(vss)
wrdata @table@ out
.endc
.end
