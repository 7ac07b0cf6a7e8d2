Slow power cycle

* supply and load
* up at 10 V/ms, down at 0.25 V/ms, 100 us at 0 V, up at 0.25 V/ms, at least 1 ms settled
vsrc src 0 pwl(0 0 {vdd*0.1m} {vdd} {vdd*4.1m} 0 {vdd*4.1m+100u} 0 {vdd*8.1m+100u} {vdd})
rsrc src vdd 1
vgnd vss 0 0
xdut vdd vss rst por
cload rst vss 1p

.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(rst)
tran 2u 30.3m
wrdata wave.dat v(vdd) v(rst)
.endc
.end
