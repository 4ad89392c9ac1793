gimclamp pad clamp capacitance at 2.44 GHz
.include spice/gimclamp_pad.spice

* PAD NODE
* The front end's pad subcircuit alone, so the LNA is disconnected. The pad's own metal is
* left out.
vdd vdd 0 {vdd}
vpad rfin 0 dc 0 ac 1
xpad rfin pad vdd 0 gimclamp_pad

* WAFFLE AGAINST STRIPE
vwaffle waffle 0 dc 0 ac 1
xwaffle waffle 0 gimclamp_clamp_n
vstripe stripe 0 dc 0 ac 1
xstripe stripe 0 gimclamp_clamp_n_stripe

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
shell rm -f clampcap_y.txt
ac lin 3 2.43e9 2.45e9
let y_pad = -i(vpad)
let y_waffle = -i(vwaffle)
let y_stripe = -i(vstripe)
wrdata clampcap_y.txt y_pad y_waffle y_stripe
.endc
.end
