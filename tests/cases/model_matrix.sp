model fit admittance matrix case
* A 10 mS transconductance from gate-source to drain-source, 1 pF from gate to source and
* 2 kohm from drain to ground, each terminal on its own source.
vgate gate 0 dc 0 ac 0
vsource source 0 dc 0 ac 0
vdrain drain 0 dc 0 ac 0
gchannel drain source gate source 10m
cgs gate source 1p
rdrain drain 0 2k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
alter vgate acmag = 1
ac lin 1 2.44e9 2.44e9
let i_gate = -i(vgate)
let i_source = -i(vsource)
let i_drain = -i(vdrain)
wrdata model_y_gate.txt i_gate i_source i_drain
alter vgate acmag = 0
alter vsource acmag = 1
ac lin 1 2.44e9 2.44e9
let i_gate = -i(vgate)
let i_source = -i(vsource)
let i_drain = -i(vdrain)
wrdata model_y_source.txt i_gate i_source i_drain
alter vsource acmag = 0
alter vdrain acmag = 1
ac lin 1 2.44e9 2.44e9
let i_gate = -i(vgate)
let i_source = -i(vsource)
let i_drain = -i(vdrain)
wrdata model_y_drain.txt i_gate i_source i_drain
.endc
.end
