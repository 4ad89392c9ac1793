matched 6 dB pi attenuator between 50 ohm terminations
.param loss_db = 6
.param k = {pow(10, loss_db/20)}
.param rshunt = {50*(k + 1)/(k - 1)}
.param rseries = {50*(k*k - 1)/(2*k)}
.temp 16.85

* SOURCE
vsource emf 0 dc 0 ac 1
rsource emf in 50

* ATTENUATOR
rin in 0 {rshunt}
rmid in out {rseries}
rout out 0 {rshunt}

* LOAD
* The noise figure counts the output noise of the network alone, so the load is noiseless.
rload out 0 50 noisy=0

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
ac lin 1 2.44g 2.44g
wrdata attenuator_gain.txt v(out)
noise v(out) vsource lin 1 2.44g 2.44g
setplot noise1
wrdata attenuator_noise.txt onoise_spectrum
.endc
.end
