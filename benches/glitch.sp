Power-up at 10 V per ms with supply sine

* sine phase in degrees
.param phase=0

* supply and load
* the 0.4 V, 100 kHz sine rides on the ramp and is clipped at 0 V
* it starts from zero, delayed by its phase, so that every run starts at VDD = 0 V
.param delay={phase/360*10u}
bsrc src 0 v = max(0, {vdd}*min(time/({vdd}*1e-4), 1) + 0.4*sin(6.2832e5*(time - {delay}))*u(time - {delay}))
rsrc src vdd 1
vgnd vss 0 0
xdut vdd vss rst por
cload rst vss 1p

.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(rst)
tran 0.1u 0.66m
wrdata wave.dat v(vdd) v(rst)
.endc
.end
