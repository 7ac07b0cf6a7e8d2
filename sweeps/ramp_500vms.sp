Power-up at 500 V per ms

* supply and load
vsrc src 0 pwl(0 0 {vdd*2u} {vdd})
rsrc src vdd 1
vgnd vss 0 0
xdut vdd vss rst por
cload rst vss 1p

.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(rst)
tran 10n 108u
wrdata wave.dat v(vdd) v(rst)
.endc
.end
