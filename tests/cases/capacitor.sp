plain 1 pF capacitor driven from an ideal source
v1 in 0 dc 0 ac 1
c1 in 0 1p

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
ac lin 1 2.44g 2.44g
wrdata capacitor.txt v(in) i(v1)
.endc
.end
