gimclamp lna_core transconductance bench
.include spice/gimclamp_lna_core.spice

* BIAS
vdrain drain 0 {vdd}
vcascode cascode 0 {vdd}
vgate gate 0 0.6

* DUT
xdut gate 0 drain cascode 0 gimclamp_lna_core

.control
dc vgate 0.35 0.9 2m
let id = -i(vdrain)
let gm = deriv(id)
meas dc vgs_bias when id=4.8m
meas dc gm_bias find gm when id=4.8m
if vgs_bias > 0
  let gm_ms = 1e3*gm_bias
  echo "gm_ms = $&gm_ms"
  echo "vgs_bias_v = $&vgs_bias"
else
  echo "error: the core never reaches 4.8 mA"
end
.endc
.end
