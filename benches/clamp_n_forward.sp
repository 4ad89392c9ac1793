gimclamp clamp_n forward drop at the HBM peak current
* 1.33 A drawn out of the pad with VSS at ground, as in a negative zap. The contact
* resistance of the pad subcircuit is left out, so this is the drawn clamp alone.
xdut pad 0 gimclamp_clamp_n
ipad pad 0 dc 0

.control
set num_threads=1
dc ipad 0 1.33 0.01
let drop = -v(pad)
meas dc vf_v find drop at=1.33
.endc
.end
