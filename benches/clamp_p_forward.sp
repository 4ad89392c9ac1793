gimclamp clamp_p forward drop at the HBM peak current
* 1.33 A pushed into the pad with VDD at ground, as in a positive zap on unpowered rails. The
* contact resistance of the pad subcircuit is left out, so this is the drawn clamp alone.
xdut pad 0 gimclamp_clamp_p
ipad 0 pad dc 0

.control
set num_threads=1
dc ipad 0 1.33 0.01
meas dc vf_v find v(pad) at=1.33
.endc
.end
