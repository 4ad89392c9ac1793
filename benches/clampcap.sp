gimclamp pad clamp capacitance at 2.44 GHz
.include spice/gimclamp_front_end.spice
.include spice/gimclamp_lna.spice

* PAD NODE
* The front end's pad node without the LNA: pad wiring, contact resistance, both
* clamps and the clamp_n return. The pad's own metal is left out.
vdd vdd 0 {vdd}
vpad rfin 0 dc 0 ac 1
xrpad rfin pad Rparasitic r=0.25
xcpad pad 0 cparasitic c=10f
xrcontact_p pad drain_p Rparasitic r=0.19
xrcontact_n pad drain_n Rparasitic r=0.19
xclamp_p drain_p vdd gimclamp_clamp_p
xclamp_n drain_n vss_clamp gimclamp_clamp_n
xrvss_clamp vss_clamp 0 Rparasitic r=0.1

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
