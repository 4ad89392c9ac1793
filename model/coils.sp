gimclamp coils of the front end at their design values
* The coil cell at the design's L, Q and self-capacitance, one source each. The substrate
* terminal is grounded, so its loss is part of each coil's series resistance at 2.44 GHz.
vlg lg 0 dc 0 ac 1
xlg lg 0 0 gimclamp_coil l=8.8n q=15 cp=40f csub=40f
vls ls 0 dc 0 ac 1
xls ls 0 0 gimclamp_coil l=0.3n q=10 cp=10f csub=6f
vld ld 0 dc 0 ac 1
xld ld 0 0 gimclamp_coil l=4n q=10 cp=30f csub=30f
vdc_ls ls_dc 0 dc 0.1
xls_dc ls_dc 0 0 gimclamp_coil l=0.3n q=10 cp=10f csub=6f
vdc_ld ld_dc 0 dc 0.1
xld_dc ld_dc 0 0 gimclamp_coil l=4n q=10 cp=30f csub=30f

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
shell rm -f coils_dc.txt coils_y.txt
op
let r_ls_dc = 0.1/(-i(vdc_ls))
let r_ld_dc = 0.1/(-i(vdc_ld))
wrdata coils_dc.txt r_ls_dc r_ld_dc
ac lin 1 2.44e9 2.44e9
let y_lg = -i(vlg)
let y_ls = -i(vls)
let y_ld = -i(vld)
wrdata coils_y.txt y_lg y_ls y_ld
.endc
.end
