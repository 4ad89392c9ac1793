gimclamp kit passives of the front end at their design sizes
* The sizes here are the design's own, kept apart from the LNA's netlist, so a slip of a part
* there is not followed by the model.

* CAPACITORS
vcin cin 0 dc 0 ac 1
xcin cin 0 cap_cmim w=60.5u l=60.5u
vcgs cgs 0 dc 0 ac 1
xcgs cgs 0 cap_cmim w=14.1u l=14.1u
vctank ctank 0 dc 0 ac 1
xctank ctank 0 cap_cmim w=23.8u l=23.8u
vcc cc 0 dc 0 ac 1
xcc cc 0 cap_cmim w=20u l=20u
vccas ccas 0 dc 0 ac 1
xccas ccas 0 cap_cmim w=40u l=40u
vcdecap cdecap 0 dc 0 ac 1
xcdecap cdecap 0 cap_cmim w=40u l=40u
vcvssrf cvssrf 0 dc 0 ac 1
xvssrf cvssrf 0 gimclamp_vssrf_clamp
vcdamp cdamp 0 dc 0 ac 1
xcdamp cdamp 0 cap_cmim w=160u l=160u
vcwire cwire 0 dc 0 ac 1
xcwire cwire 0 cparasitic c=10f

* RESISTORS
* 0.1 V across each, read at the operating point. The rppd bodies also load their ends with
* a few femtofarads to the substrate, read from the same sources at 2.44 GHz.
vrb rb 0 dc 0.1 ac 1
xrb rb 0 0 rppd w=0.5u l=38.5u
vrq rq 0 dc 0.1 ac 1
xrq rq 0 0 rppd w=4u l=11.5u
vrcas rcas 0 dc 0.1 ac 1
xrcas rcas 0 0 rppd w=0.5u l=10u
vrout rout 0 dc 0.1
xrout rout 0 0 rsil w=1u l=6u
vrdamp rdamp 0 dc 0.1
xrdamp rdamp 0 0 rsil w=10u l=7.5u
vrground rground 0 dc 0.1
xrground rground 0 0 rsil w=4u l=24u
vrwire rwire 0 dc 0.1
xrwire rwire 0 Rparasitic r=1

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
shell rm -f passives_c.txt passives_r.txt

op
let rb = 0.1/(-i(vrb))
let rq = 0.1/(-i(vrq))
let rcas = 0.1/(-i(vrcas))
let rout = 0.1/(-i(vrout))
let r_damp = 0.1/(-i(vrdamp))
let r_ground = 0.1/(-i(vrground))
let wire_scale = 0.1/(-i(vrwire))
wrdata passives_r.txt rb rq rcas rout r_damp wire_scale r_ground

ac lin 1 2.44e9 2.44e9
let cin = -i(vcin)
let cgs_mim = -i(vcgs)
let ctank = -i(vctank)
let cc = -i(vcc)
let ccas = -i(vccas)
let c_decap = -i(vcdecap)
let c_damp = -i(vcdamp)
let c_vssrf_clamp = -i(vcvssrf)
let c_wire = -i(vcwire)
let c_rb = -i(vrb)
let c_rq = -i(vrq)
let c_rcas = -i(vrcas)
wrdata passives_c.txt cin cgs_mim ctank cc ccas c_decap c_damp c_wire c_rb c_rq c_rcas c_vssrf_clamp
.endc
.end
