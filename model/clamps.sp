gimclamp pad clamps, forward I-V through the pad wiring, and the clamps' admittance at idle
* FORWARD, RAILS UNPOWERED
* Current into the pad as in a positive zap reaches VDD through clamp_p; current drawn out
* as in a negative zap comes from VSS through clamp_n.
xrpad_p rfin_p pad_p Rparasitic r=0.25
xrcontact_p pad_p drain_p Rparasitic r=0.273
xclamp_p drain_p 0 gimclamp_clamp_p
ipositive 0 rfin_p dc 0

xrpad_n rfin_n pad_n Rparasitic r=0.25
xrcontact_n pad_n drain_n Rparasitic r=0.358
xclamp_n drain_n vss_clamp gimclamp_clamp_n
xrvss_clamp vss_clamp 0 Rparasitic r=0.141
inegative rfin_n 0 dc 0

* IDLE ADMITTANCE
* Pad at 0 V and VDD at the corner's supply, as in the powered front end.
vdd_idle vdd_idle 0 {vdd}
vy_p y_p 0 dc 0 ac 1
xrcontact_yp y_p yd_p Rparasitic r=0.273
xclamp_yp yd_p vdd_idle gimclamp_clamp_p
vy_n y_n 0 dc 0 ac 1
xrcontact_yn y_n yd_n Rparasitic r=0.358
xclamp_yn yd_n yvss gimclamp_clamp_n
xrvss_yn yvss 0 Rparasitic r=0.141

* GATE CLAMPS
* The kit devices that hold M1's gate in the LNA, at its size, gate at 0 V.
vy_gate_n y_gate_n 0 dc 0 ac 1
xmgate_n y_gate_n 0 0 0 sg13_lv_nmos w=4u l=0.13u ng=2
vy_gate_p y_gate_p 0 dc 0 ac 1
xmgate_p y_gate_p vdd_idle vdd_idle vdd_idle sg13_lv_pmos w=4u l=0.13u ng=2

* RAIL CLAMP
* Powered, through the front end's buses, for its load on VDD.
vy_rail y_rail 0 dc {vdd} ac 1
xrvdd_bus y_rail y_rail_clamp Rparasitic r=0.25
xrvss_bus y_rail_return 0 Rparasitic r=0.3
xrail y_rail_clamp y_rail_return gimclamp_rail_clamp

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
shell rm -f clamp_p_low.txt clamp_p_high.txt clamp_n_low.txt clamp_n_high.txt clamp_y.txt

* I-V
dc ipositive 50u 5m 150u
let v_rfin = v(rfin_p)
let v_clamp = v(drain_p)
wrdata clamp_p_low.txt v_rfin v_clamp
dc ipositive 10m 1.33 30m
let v_rfin = v(rfin_p)
let v_clamp = v(drain_p)
wrdata clamp_p_high.txt v_rfin v_clamp
dc inegative 50u 5m 150u
let v_rfin = -v(rfin_n)
let v_clamp = v(vss_clamp) - v(drain_n)
wrdata clamp_n_low.txt v_rfin v_clamp
dc inegative 10m 1.33 30m
let v_rfin = -v(rfin_n)
let v_clamp = v(vss_clamp) - v(drain_n)
wrdata clamp_n_high.txt v_rfin v_clamp

* ADMITTANCE
ac lin 1 2.44e9 2.44e9
let y_p = -i(vy_p)
let y_n = -i(vy_n)
let y_gate_n = -i(vy_gate_n)
let y_gate_p = -i(vy_gate_p)
let y_rail = -i(vy_rail)
wrdata clamp_y.txt y_p y_n y_gate_n y_gate_p y_rail
.endc
.end
