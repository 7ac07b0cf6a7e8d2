Supply droop to 1.1 V

* supply and load
* up at 10 V/ms, 300 us settled, droop toward 1.1 V with a 0.5 ms time constant for 2 ms,
* up at 1 V/ms, 500 us settled
* the droop is drawn as straight segments 50 us long, which stay within 4 mV of the exponential
.param dip=1.1
.param tau=0.5m
.param segment=50u
.param droop={vdd*0.1m+300u}
.param recover={droop+40*segment}
.param bottom={dip+(vdd-dip)*exp(-40*segment/tau)}
vsrc src 0 pwl(0 0 {vdd*0.1m} {vdd} {droop} {vdd}
+ {droop+1*segment} {dip+(vdd-dip)*exp(-1*segment/tau)}
+ {droop+2*segment} {dip+(vdd-dip)*exp(-2*segment/tau)}
+ {droop+3*segment} {dip+(vdd-dip)*exp(-3*segment/tau)}
+ {droop+4*segment} {dip+(vdd-dip)*exp(-4*segment/tau)}
+ {droop+5*segment} {dip+(vdd-dip)*exp(-5*segment/tau)}
+ {droop+6*segment} {dip+(vdd-dip)*exp(-6*segment/tau)}
+ {droop+7*segment} {dip+(vdd-dip)*exp(-7*segment/tau)}
+ {droop+8*segment} {dip+(vdd-dip)*exp(-8*segment/tau)}
+ {droop+9*segment} {dip+(vdd-dip)*exp(-9*segment/tau)}
+ {droop+10*segment} {dip+(vdd-dip)*exp(-10*segment/tau)}
+ {droop+11*segment} {dip+(vdd-dip)*exp(-11*segment/tau)}
+ {droop+12*segment} {dip+(vdd-dip)*exp(-12*segment/tau)}
+ {droop+13*segment} {dip+(vdd-dip)*exp(-13*segment/tau)}
+ {droop+14*segment} {dip+(vdd-dip)*exp(-14*segment/tau)}
+ {droop+15*segment} {dip+(vdd-dip)*exp(-15*segment/tau)}
+ {droop+16*segment} {dip+(vdd-dip)*exp(-16*segment/tau)}
+ {droop+17*segment} {dip+(vdd-dip)*exp(-17*segment/tau)}
+ {droop+18*segment} {dip+(vdd-dip)*exp(-18*segment/tau)}
+ {droop+19*segment} {dip+(vdd-dip)*exp(-19*segment/tau)}
+ {droop+20*segment} {dip+(vdd-dip)*exp(-20*segment/tau)}
+ {droop+21*segment} {dip+(vdd-dip)*exp(-21*segment/tau)}
+ {droop+22*segment} {dip+(vdd-dip)*exp(-22*segment/tau)}
+ {droop+23*segment} {dip+(vdd-dip)*exp(-23*segment/tau)}
+ {droop+24*segment} {dip+(vdd-dip)*exp(-24*segment/tau)}
+ {droop+25*segment} {dip+(vdd-dip)*exp(-25*segment/tau)}
+ {droop+26*segment} {dip+(vdd-dip)*exp(-26*segment/tau)}
+ {droop+27*segment} {dip+(vdd-dip)*exp(-27*segment/tau)}
+ {droop+28*segment} {dip+(vdd-dip)*exp(-28*segment/tau)}
+ {droop+29*segment} {dip+(vdd-dip)*exp(-29*segment/tau)}
+ {droop+30*segment} {dip+(vdd-dip)*exp(-30*segment/tau)}
+ {droop+31*segment} {dip+(vdd-dip)*exp(-31*segment/tau)}
+ {droop+32*segment} {dip+(vdd-dip)*exp(-32*segment/tau)}
+ {droop+33*segment} {dip+(vdd-dip)*exp(-33*segment/tau)}
+ {droop+34*segment} {dip+(vdd-dip)*exp(-34*segment/tau)}
+ {droop+35*segment} {dip+(vdd-dip)*exp(-35*segment/tau)}
+ {droop+36*segment} {dip+(vdd-dip)*exp(-36*segment/tau)}
+ {droop+37*segment} {dip+(vdd-dip)*exp(-37*segment/tau)}
+ {droop+38*segment} {dip+(vdd-dip)*exp(-38*segment/tau)}
+ {droop+39*segment} {dip+(vdd-dip)*exp(-39*segment/tau)}
+ {recover} {bottom} {recover+(vdd-bottom)*1m} {vdd})
rsrc src vdd 1
vgnd vss 0 0
vlv lvsrc 0 {vdd_lv}
rlv lvsrc vdd_lv 1
xdut vdd vss rst vdd_lv rst_lv por
cload rst vss 1p
cloadlv rst_lv vss 1p

.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(rst)
* the stop time gives 500 us settled at 3.6 V, the highest corner supply, and more below it
tran 1u 5.62m
wrdata wave.dat v(vdd) v(rst)
.endc
.end
