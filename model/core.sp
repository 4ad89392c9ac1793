gimclamp lna_core admittance, transfer and noise at the front end's bias
.include benches/board.inc

* BIAS
* The bias block sets the gate voltage from the board's reference current, and its cascode
* gate clamp holds the cascode node fed through rcas, as in the LNA.
vsupply vdd 0 {vdd}
xreference iref 0 board_reference
xrcas vdd bias_cascode_feed 0 rppd w=0.5u l=10u
vcascode_feed bias_cascode_feed bias_cascode 0
iprobe 0 bias_cascode dc 0
xbias iref vbias bias_cascode 0 gimclamp_bias

* CORE
* Every terminal is held by its own source, so each one in turn gives a column of the
* admittance matrix.
vgate gate 0 dc 0.65 ac 0
vsource source 0 dc 0 ac 0
vdrain drain 0 dc {vdd} ac 0
vcascode cascode 0 dc {vdd} ac 0
xcore gate source drain cascode 0 gimclamp_lna_core

* DRAIN NOISE
* The short-circuit drain noise current, read as a voltage by a noiseless 1 ohm transresistance.
hsense sense 0 vdrain 1

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
option rshunt=1e12
shell rm -f core_bias.txt core_dc.txt core_y_gate.txt core_y_source.txt core_y_drain.txt core_y_cascode.txt core_noise.txt

* OPERATING POINT
* Each analysis opens a new plot, so the bias is carried in variables.
op
let vgs_bias = v(vbias)
let iref_v = v(iref)
let cascode_bias = v(bias_cascode)
let cascode_clamp_i = i(vcascode_feed)
set cascode_bias = "$&cascode_bias"
set cascode_clamp_i = "$&cascode_clamp_i"
let low = vgs_bias - 0.04
let high = vgs_bias + 0.04
set vgs_bias = "$&vgs_bias"
set iref_v = "$&iref_v"
set low = "$&low"
set high = "$&high"
alter vgate dc = $vgs_bias
alter vcascode dc = $cascode_bias

* The cascode node's slope, rcas included, from 1 uA more into it.
alter iprobe dc = 1u
op
let cascode_node_g = 1u/(v(bias_cascode) - $cascode_bias)
set cascode_node_g = "$&cascode_node_g"
alter iprobe dc = 0

* The series loss of Ls and the load coil drops a few millivolts in the front end, which moves
* the core current by about 3%, so the drain and source sources take those drops.
op
let source_v = -i(vdrain)*@r_ls_dc@
let drain_v = v(vdd) + i(vdrain)*@r_ld_dc@
set source_v = "$&source_v"
set drain_v = "$&drain_v"
alter vsource dc = $source_v
alter vdrain dc = $drain_v
op
let id = -i(vdrain)
let vgs = v(gate) - v(source)
let iref_v = $iref_v
let drain_v = v(drain)
let cascode_v = v(cascode)
let vds = v(drain) - v(source)
let cascode_clamp_i = $cascode_clamp_i
let cascode_node_g = $cascode_node_g
wrdata core_bias.txt vgs id iref_v drain_v cascode_v vds cascode_clamp_i cascode_node_g

* TRANSFER
* Drain current over the gate-source and drain voltages around the bias, as far as two tones
* at -40 dBm swing them in the front end.
let drain_low = $drain_v - 0.2
let drain_high = $drain_v + 0.2
set drain_low = "$&drain_low"
set drain_high = "$&drain_high"
dc vgate $low $high 4m vdrain $drain_low $drain_high 20m
let id = -i(vdrain)
let vgs = v(gate) - v(source)
let vds = v(drain) - v(source)
wrdata core_dc.txt vgs vds id
alter vgate dc = $vgs_bias
alter vcascode dc = $cascode_bias
alter vdrain dc = $drain_v

* CHARGES
* The core's admittance at 2.44 GHz at each point of a grid around the bias, driven from the
* gate and from the drain in turn, gives the slopes of its terminal charges.
shell rm -rf core_grid
shell mkdir core_grid
@grid@
alter vgate dc = $vgs_bias
alter vcascode dc = $cascode_bias
alter vdrain dc = $drain_v
alter vgate acmag = 0
alter vdrain acmag = 0

* ADMITTANCE
alter vgate acmag = 1
ac lin 1 2.44e9 2.44e9
let i_gate = -i(vgate)
let i_source = -i(vsource)
let i_drain = -i(vdrain)
let i_cascode = -i(vcascode)
wrdata core_y_gate.txt i_gate i_source i_drain i_cascode
alter vgate acmag = 0
alter vsource acmag = 1
ac lin 1 2.44e9 2.44e9
let i_gate = -i(vgate)
let i_source = -i(vsource)
let i_drain = -i(vdrain)
let i_cascode = -i(vcascode)
wrdata core_y_source.txt i_gate i_source i_drain i_cascode
alter vsource acmag = 0
alter vdrain acmag = 1
ac lin 1 2.44e9 2.44e9
let i_gate = -i(vgate)
let i_source = -i(vsource)
let i_drain = -i(vdrain)
let i_cascode = -i(vcascode)
wrdata core_y_drain.txt i_gate i_source i_drain i_cascode
alter vdrain acmag = 0
alter vcascode acmag = 1
ac lin 1 2.44e9 2.44e9
let i_gate = -i(vgate)
let i_source = -i(vsource)
let i_drain = -i(vdrain)
let i_cascode = -i(vcascode)
wrdata core_y_cascode.txt i_gate i_source i_drain i_cascode
alter vcascode acmag = 0

* NOISE
alter vgate acmag = 1
noise v(sense) vgate lin 1 2.44e9 2.44e9
wrdata core_noise.txt onoise_spectrum
.endc
.end
