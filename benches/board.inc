* PACKAGE
* Assumed bond wires of the package. Both are parameters, so a bench run can sweep them by name.
.param lbond_vdd = 1n       ; VDD bond wire
.param rbond_vdd = 0.3      ; its resistance
.param lbond_vss = 1n       ; VSS bond wire
.param rbond_vss = 0.1      ; its resistance
.param lbond_vssrf = 0.4n   ; VSSRF, the degeneration's own return
.param rbond_vssrf = 0.05   ; its resistance

* BOARD SUPPLY
* Regulator output resistance and on-board decoupling on the board's ground (node 0), then the
* package. The bench drives BOARD, and VDD and VSS are the chip's own rails.
.subckt board_supply BOARD VDD VSS VSSRF
rreg BOARD bulk 0.1
cbulk bulk esr 1u
resr esr 0 0.02
lbond_supply bulk supply_wire {lbond_vdd}
rbond_supply supply_wire VDD {rbond_vdd}
lbond_ground 0 ground_wire {lbond_vss}
rbond_ground ground_wire VSS {rbond_vss}
lbond_return 0 return_wire {lbond_vssrf}
rbond_return return_wire VSSRF {rbond_vssrf}
.ends board_supply

* SWITCHED SUPPLY
* A charged board switched onto the chip, with no bulk capacitor on the chip's side of the switch.
* Only the source resistance sits before the bonds. VSS and VSSRF return through their own bonds.
.param rsource = 0.1        ; source resistance of the switched supply
.subckt board_switched BOARD VDD VSS VSSRF
rsource BOARD bulk {rsource}
lbond_supply bulk supply_wire {lbond_vdd}
rbond_supply supply_wire VDD {rbond_vdd}
lbond_ground 0 ground_wire {lbond_vss}
rbond_ground ground_wire VSS {rbond_vss}
lbond_return 0 return_wire {lbond_vssrf}
rbond_return return_wire VSSRF {rbond_vssrf}
.ends board_switched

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
