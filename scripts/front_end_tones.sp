gimclamp front end on transistors with one or two tones into the pad
.include spice/gimclamp_front_end.spice
.include spice/gimclamp_pad.spice
.include spice/gimclamp_lna.spice
.include benches/board.inc

* SOLVER
* KLU, as in the tran bench: the default solver spends most of each time point factoring the
* extracted clamps.
.option klu

* SUPPLY AND REFERENCE
* The supply is on from the start, and the run starts from the operating point.
vsupply board 0 {vdd}
xsupply board vdd vss vssrf board_supply
xreference iref 0 board_reference

* TONES
* Each tone is @tone_dbm@ dBm available from 50 ohm; the second tone is off in a single-tone run.
vtone_low emf_low 0 dc 0 sin(0 @amplitude_low@ @low@)
vtone_high emf emf_low dc 0 sin(0 @amplitude_high@ @high@)
rsource emf rfin 50

* DUT
xdut rfin rfout iref vdd vss vssrf gimclamp_front_end
@load@

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
option rshunt=1e12
option reltol=@reltol@
shell rm -f @table@
save v(rfout) v(vss)
* The run keeps the simulator's own time points, which the script resamples.
tran 5p @stop@ 0 5p
let out = v(rfout) - v(vss)
wrdata @table@ out
rusage
.endc
.end
