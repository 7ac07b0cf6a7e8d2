Brown-out to 1.1 V and recovery

* supply and load
* up at 10 V/ms, 200 us settled, down at 1 V/us to 1.1 V, 300 us there, up at 1 V/us, 300 us settled
.param dip=1.1
.param fall={vdd*0.1m+200u}
.param low={fall+(vdd-dip)*1u}
.param rise={low+300u}
vsrc src 0 pwl(0 0 {vdd*0.1m} {vdd} {fall} {vdd} {low} {dip} {rise} {dip} {rise+(vdd-dip)*1u} {vdd})
rsrc src vdd 1
vgnd vss 0 0
xdut vdd vss rst por
cload rst vss 1p

.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(rst)
tran 0.2u 1.17m
wrdata wave.dat v(vdd) v(rst)
.endc
.end
