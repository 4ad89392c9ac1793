* BOARD SUPPLY
* Regulator output resistance, on-board decoupling and the VDD bond wire. The bench drives BOARD.
.subckt board_supply BOARD VDD VSS
rreg BOARD bulk 0.1
cbulk bulk esr 1u
resr esr VSS 0.02
lbond bulk wire 1n
rbond wire VDD 0.3
.ends board_supply

* REFERENCE CURRENT
* 100 uA into IREF with the reference's own output resistance.
.subckt board_reference IREF VSS
iref VSS IREF 100u
rout IREF VSS 100k
.ends board_reference

* MIXER REPLICA
* The mixer's input pair on its own supply, so its current stays out of the power figure.
* GATE takes RFOUT, and its bias comes through 50 kohm so it does not load the tank.
.subckt board_replica GATE VSS
vmix mix VSS {vdd}
vcm cm VSS 0.6
rbias cm GATE 50k
xmplus drain_plus GATE tail VSS sg13_lv_nmos w=20u l=0.13u ng=10
xmminus drain_minus cm tail VSS sg13_lv_nmos w=20u l=0.13u ng=10
rload_plus mix drain_plus 500
rload_minus mix drain_minus 500
itail tail VSS 1m
.ends board_replica
