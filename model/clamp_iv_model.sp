gimclamp model clamp I-V through the pad wiring, rails at 0 V
ndut rfin rfout iref 0 0 gimclamp_model
.include "@card@"
rout_load rfout 0 1meg
iclamp 0 rfin dc 0

.control
pre_osdi @osdi@
set wr_singlescale
set wr_vecnames
option numdgt=10
shell rm -f model_p_low.txt model_p_high.txt model_n_low.txt model_n_high.txt
dc iclamp 50u 5m 150u
let v_rfin = v(rfin)
wrdata model_p_low.txt v_rfin
dc iclamp 10m 1.33 30m
let v_rfin = v(rfin)
wrdata model_p_high.txt v_rfin
dc iclamp -50u -5m -150u
let v_rfin = -v(rfin)
wrdata model_n_low.txt v_rfin
dc iclamp -10m -1.33 -30m
let v_rfin = -v(rfin)
wrdata model_n_high.txt v_rfin
.endc
.end
