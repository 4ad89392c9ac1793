gimclamp noise bench
.include spice/gimclamp_front_end.spice
.include spice/gimclamp_pad.spice
.include spice/gimclamp_lna.spice
.include benches/board.inc

* SUPPLY AND REFERENCE
vsupply board 0 {vdd}
xsupply board vdd vss vssrf board_supply
xreference iref 0 board_reference

* SOURCE
* ngspice 45 gives a resistor instance a noise temperature of temp + 300.15 K, whatever
* the circuit temperature, so temp=-10.15 puts the 50 ohm source at 290 K. The twin rcheck
* below lets the post script confirm that on every run.
vsource emf 0 dc 0 ac 1
rsource emf rfin 50 temp=-10.15

* DUT
xdut rfin rfout iref vdd vss vssrf gimclamp_front_end
xreplica rfout vss board_replica

* SOURCE TEMPERATURE CHECK
vcheck check_emf 0 dc 0 ac 1
rcheck check_emf check 50 temp=-10.15

* RPPD NOISE CHECK
* 20 kohm of rppd, the Rb geometry, fed through a silent 1 Tohm so its own noise sets the node.
* A twin carries 0.1 V to give its resistance.
vrppd rppd_feed 0 dc 0 ac 1
rfeed rppd_feed rppd_node 1e12 noisy=0
xrppd rppd_node 0 0 rppd w=0.5u l=38.5u
vtwin twin_top 0 dc 0.1
xtwin twin_top twin_bottom 0 rppd w=0.5u l=38.5u
vtwin_sense twin_bottom 0 dc 0

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
shell rm -f gain.txt noise.txt check.txt rppd.txt

* With the core extracted, each analysis failed gmin stepping and took minutes of source
* stepping. A 1 Tohm shunt at every node lets the operating points converge directly.
option rshunt=1e12

* GAIN
ac lin 35 2.4e9 2.4835e9
wrdata gain.txt v(rfout)

* OUTPUT NOISE
* A sweep leaves a spectrum plot (noise1) and a summary plot. A single-point run leaves
* only its spectrum, which stays the current plot.
noise v(rfout) vsource lin 35 2.4e9 2.4835e9
setplot noise1
wrdata noise.txt onoise_spectrum

* SOURCE TEMPERATURE
noise v(check) vcheck lin 1 1e9 1e9
wrdata check.txt onoise_spectrum

* RPPD
op
let rppd_ohm = 0.1/i(vtwin_sense)
echo "rppd_ohm = $&rppd_ohm"
noise v(rppd_node) vrppd lin 1 10e6 10e6
wrdata rppd.txt onoise_spectrum
.endc
.end
