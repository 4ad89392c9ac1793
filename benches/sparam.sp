gimclamp S-parameter bench
.include spice/gimclamp_front_end.spice
.include spice/gimclamp_pad.spice
.include spice/gimclamp_lna.spice
.include benches/board.inc

* SUPPLY AND REFERENCE
vsupply board 0 {vdd}
xsupply board vdd vss vssrf board_supply
xreference iref 0 board_reference

* PORTS
* Port 1 is a 1 V EMF behind 50 ohm in .ac as in .sp. Port 2 reaches the replica gate
* through ccouple only during the .sp run, so the .ac run sees the replica alone.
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

* OPERATING POINT
* Printed for the record, and held to no row. The core is read from the nets labelled in its
* layout and from the current in Ls, so the same lines serve the extracted core.
shell rm -f ac.txt sp.txt

* With the core extracted, the operating points failed gmin and source stepping at slow and
* took minutes at tt. A 1 Tohm shunt at every node lets them converge directly and changes no
* printed figure.
option rshunt=1e12

op
let m1_id_ma = 1e3*@l.xdut.xlna.xls.lmain[i]
let m1_vgs_v = v(xdut.xlna.gate) - v(xdut.xlna.source)
let m1_vds_v = v(xdut.xlna.xcore.mid) - v(xdut.xlna.source)
let m2_vgs_v = v(xdut.vcas) - v(xdut.xlna.xcore.mid)
let m2_vds_v = v(xdut.xlna.drain) - v(xdut.xlna.xcore.mid)
let cascode_gate_v = v(xdut.vcas) - v(vss)
let unit_id_ua = 1e6*@n.xdut.xbias.xm1u.nsg13_lv_nmos[ids]
let unit1_vds_v = @n.xdut.xbias.xm1u.nsg13_lv_nmos[vds]
let unit1_vdsat_v = @n.xdut.xbias.xm1u.nsg13_lv_nmos[vdss]
let unit2_vds_v = @n.xdut.xbias.xm2u.nsg13_lv_nmos[vds]
let unit2_vdsat_v = @n.xdut.xbias.xm2u.nsg13_lv_nmos[vdss]
let ratio = 1e3*m1_id_ma/unit_id_ua
let replica_gate_v = v(rfout) - v(vss)
let iref_v = v(iref) - v(vss)
echo "op_m1_id_ma = $&m1_id_ma"
echo "op_m1_vgs_v = $&m1_vgs_v"
echo "op_m1_vds_v = $&m1_vds_v"
echo "op_m2_vgs_v = $&m2_vgs_v"
echo "op_m2_vds_v = $&m2_vds_v"
echo "op_cascode_gate_v = $&cascode_gate_v"
echo "op_unit_id_ua = $&unit_id_ua"
echo "op_unit1_vds_v = $&unit1_vds_v"
echo "op_unit1_vdsat_v = $&unit1_vdsat_v"
echo "op_unit2_vds_v = $&unit2_vds_v"
echo "op_unit2_vdsat_v = $&unit2_vdsat_v"
echo "op_mirror_ratio = $&ratio"
echo "op_replica_gate_v = $&replica_gate_v"
echo "op_iref_v = $&iref_v"

* GAIN AND MATCH
alter ccouple 1e-21
ac lin 35 2.4e9 2.4835e9
wrdata ac.txt v(rfin) v(rfout)

* STABILITY
alter ccouple 10n
sp dec 40 10meg 21.2g
wrdata sp.txt s_1_1 s_1_2 s_2_1 s_2_2
.endc
.end
