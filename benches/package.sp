gimclamp package stability bench
.include spice/gimclamp_front_end.spice
.include spice/gimclamp_pad.spice
.include spice/gimclamp_lna.spice
.include benches/board.inc

* SUPPLY AND REFERENCE
vsupply board 0 {vdd}
xsupply board vdd vss vssrf board_supply
xreference iref 0 board_reference

* PORTS
* As in the sparam bench, port 2 reaches the replica gate through ccouple.
vport1 rfin 0 dc 0 ac 1 portnum=1 z0=50
vport2 port2 0 dc 0 ac 0 portnum=2 z0=50
ccouple port2 rfout 10n

* DUT
xdut rfin rfout iref vdd vss vssrf gimclamp_front_end
xreplica rfout vss board_replica

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
option rshunt=1e12
shell rm -f sp_*.txt

* STATED PACKAGE
* Each table carries the three bond wires as the circuit holds them, so the post script can
* confirm that every case ran with its own values.
sp dec 40 10meg 21.2g
let bond_vdd = unitvec(length(frequency))*@l.xsupply.lbond_supply[inductance]
let bond_vss = unitvec(length(frequency))*@l.xsupply.lbond_ground[inductance]
let bond_vssrf = unitvec(length(frequency))*@l.xsupply.lbond_return[inductance]
wrdata sp_stated.txt s_1_1 s_1_2 s_2_1 s_2_2 bond_vdd bond_vss bond_vssrf

* ONE BOND AT A TIME
* Each bond is swept with the others at their stated values, which are read back from the
* bond wires before the sweep and restored after it.
let stated = @l.xsupply.lbond_supply[inductance]
set stated_vdd = "$&stated"
let stated = @l.xsupply.lbond_ground[inductance]
set stated_vss = "$&stated"
let stated = @l.xsupply.lbond_return[inductance]
set stated_vssrf = "$&stated"

foreach value 0.5n 1n 2n
  alterparam lbond_vdd = $value
  reset
  option rshunt=1e12
  sp dec 40 10meg 21.2g
  let bond_vdd = unitvec(length(frequency))*@l.xsupply.lbond_supply[inductance]
  let bond_vss = unitvec(length(frequency))*@l.xsupply.lbond_ground[inductance]
  let bond_vssrf = unitvec(length(frequency))*@l.xsupply.lbond_return[inductance]
  wrdata sp_lbond_vdd_{$value}.txt s_1_1 s_1_2 s_2_1 s_2_2 bond_vdd bond_vss bond_vssrf
  destroy all
end
alterparam lbond_vdd = $stated_vdd

foreach value 0.5n 1n 2n
  alterparam lbond_vss = $value
  reset
  option rshunt=1e12
  sp dec 40 10meg 21.2g
  let bond_vdd = unitvec(length(frequency))*@l.xsupply.lbond_supply[inductance]
  let bond_vss = unitvec(length(frequency))*@l.xsupply.lbond_ground[inductance]
  let bond_vssrf = unitvec(length(frequency))*@l.xsupply.lbond_return[inductance]
  wrdata sp_lbond_vss_{$value}.txt s_1_1 s_1_2 s_2_1 s_2_2 bond_vdd bond_vss bond_vssrf
  destroy all
end
alterparam lbond_vss = $stated_vss

foreach value 0.5n 1n 2n
  alterparam lbond_vssrf = $value
  reset
  option rshunt=1e12
  sp dec 40 10meg 21.2g
  let bond_vdd = unitvec(length(frequency))*@l.xsupply.lbond_supply[inductance]
  let bond_vss = unitvec(length(frequency))*@l.xsupply.lbond_ground[inductance]
  let bond_vssrf = unitvec(length(frequency))*@l.xsupply.lbond_return[inductance]
  wrdata sp_lbond_vssrf_{$value}.txt s_1_1 s_1_2 s_2_1 s_2_2 bond_vdd bond_vss bond_vssrf
  destroy all
end
alterparam lbond_vssrf = $stated_vssrf

* SUPPLY AND GROUND BONDS TOGETHER
alterparam lbond_vdd = 2n
alterparam lbond_vss = 2n
reset
option rshunt=1e12
sp dec 40 10meg 21.2g
let bond_vdd = unitvec(length(frequency))*@l.xsupply.lbond_supply[inductance]
let bond_vss = unitvec(length(frequency))*@l.xsupply.lbond_ground[inductance]
let bond_vssrf = unitvec(length(frequency))*@l.xsupply.lbond_return[inductance]
wrdata sp_supply_ground_2n.txt s_1_1 s_1_2 s_2_1 s_2_2 bond_vdd bond_vss bond_vssrf
.endc
.end
