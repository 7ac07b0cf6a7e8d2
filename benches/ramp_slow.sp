Power-up at 0.25 V per ms

* supply and load
vsrc src 0 pwl(0 0 {vdd*4m} {vdd})
rsrc src vdd 1
vgnd vss 0 0
xdut vdd vss rst por
cload rst vss 1p

.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(rst)
tran 2u 15.4m
wrdata wave.dat v(vdd) v(rst)
.endc
.end
