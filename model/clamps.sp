gimclamp pad clamps, forward I-V through the pad wiring, and the clamps' admittance at idle
* FORWARD, RAILS UNPOWERED
* The pad subcircuit as the front end holds it, so its wiring and each clamp's drawn drain and
* source paths are read from the drops along the same run. Current into the pad as in a
* positive zap reaches VDD through clamp_p; current drawn out as in a negative zap comes from
* VSS through clamp_n. The other clamp is reverse biased and passes picoamperes.
.include spice/gimclamp_pad.spice
xpad rfin pad 0 0 gimclamp_pad
ipositive 0 rfin dc 0
inegative rfin 0 dc 0

* IDLE ADMITTANCE
* The pad driven at 0 V with VDD at the corner's supply, as in the powered front end. A sense
* source in each rail splits the clamps' admittance, and the pad's own wire load is read with
* clamp_n, as both lie from the pad to VSS.
vdd_idle vdd_idle 0 {vdd}
vy_pad y_pad 0 dc 0 ac 1
xpad_y y_rfin y_pad y_vdd y_vss gimclamp_pad
vsense_vdd y_vdd vdd_idle dc 0
vsense_vss y_vss 0 dc 0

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
* The path resistances are taken from the high sweep, where the drops are largest.
dc ipositive 50u 5m 150u
let v_rfin = v(rfin)
let v_clamp = v(xpad.drain_p) - v(xpad.source_p)
wrdata clamp_p_low.txt v_rfin v_clamp
dc ipositive 10m 1.33 30m
let v_rfin = v(rfin)
let v_clamp = v(xpad.drain_p) - v(xpad.source_p)
let drop_pad = v(rfin) - v(pad)
let drop_drain = v(pad) - v(xpad.drain_p)
let drop_source = v(xpad.source_p)
wrdata clamp_p_high.txt v_rfin v_clamp drop_pad drop_drain drop_source
dc inegative 50u 5m 150u
let v_rfin = -v(rfin)
let v_clamp = v(xpad.source_n) - v(xpad.drain_n)
wrdata clamp_n_low.txt v_rfin v_clamp
dc inegative 10m 1.33 30m
let v_rfin = -v(rfin)
let v_clamp = v(xpad.source_n) - v(xpad.drain_n)
let drop_pad = v(pad) - v(rfin)
let drop_drain = v(xpad.drain_n) - v(pad)
let drop_source = -v(xpad.source_n)
wrdata clamp_n_high.txt v_rfin v_clamp drop_pad drop_drain drop_source

* ADMITTANCE
ac lin 1 2.44e9 2.44e9
let y_p = i(vsense_vdd)
let y_n = i(vsense_vss)
let y_gate_n = -i(vy_gate_n)
let y_gate_p = -i(vy_gate_p)
let y_rail = -i(vy_rail)
wrdata clamp_y.txt y_p y_n y_gate_n y_gate_p y_rail
.endc
.end
