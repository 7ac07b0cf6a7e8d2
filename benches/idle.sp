Standing current after release

* supply and load
vsrc src 0 pwl(0 0 {vdd*0.1m} {vdd})
rsrc src vdd 1
vgnd vss 0 0
xdut vdd vss rst por
cload rst vss 1p

.control
save i(vsrc) v(rst)
tran 0.1u 0.6m

* mean over the last 100 us, well after release
meas tran isupply avg i(vsrc) from=0.5m to=0.6m
let idd = -isupply*1e6
print idd
.endc
.end
