gimclamp stripe comparison clamp capacitance at 2.44 GHz
xdut pad 0 gimclamp_clamp_n_stripe
vpad pad 0 dc 0 ac 1

.control
set num_threads=1
ac lin 1 2.44e9 2.44e9
let c_stripe_ff = 1e15*imag(-i(vpad))/(2*pi*real(frequency))
echo "c_stripe_ff = $&c_stripe_ff"
.endc
.end
