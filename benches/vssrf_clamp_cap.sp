gimclamp VSSRF clamp capacitance at 2.44 GHz

* VSSRF sits within millivolts of VSS in operation, so the clamp is measured at 0 V.
vpin vssrf 0 dc 0 ac 1
xdut vssrf 0 gimclamp_vssrf_clamp

.control
ac lin 3 2.43e9 2.45e9
let y = -i(vpin)
let c_ff = 1e15 * imag(y[1]) / (2 * pi * 2.44e9)
let g_us = 1e6 * real(y[1])
echo "c_vssrf_ff = $&c_ff"
echo "g_vssrf_us = $&g_us"
.endc
.end
