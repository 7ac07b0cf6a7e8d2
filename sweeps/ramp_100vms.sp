Power-up at 100 V per ms

* supply and load
vsrc src 0 pwl(0 0 {vdd*10u} {vdd})
rsrc src vdd 1
vgnd vss 0 0
xdut vdd vss rst por
cload rst vss 1p

.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(rst)
tran 20n 136u
wrdata wave.dat v(vdd) v(rst)
.endc
.end
