Power-up at 10 V per ms with supply sine

* sine phase in degrees
.param phase=0

* supply and load
* the 0.4 V, 100 kHz sine rides on the ramp and is clipped at 0 V
* it starts from zero, delayed by its phase, so that every run starts at VDD = 0 V
.param delay={phase/360*10u}
bsrc src 0 v = max(0, {vdd}*min(time/({vdd}*1e-4), 1) + 0.4*sin(6.2832e5*(time - {delay}))*u(time - {delay}))
rsrc src vdd 1
* supply net capacitance of the chip around the macro; without it the supply node is so
* stiff that ngspice stalled at the regenerative edges in about one run in twenty
cvdd vdd vss 10p
vgnd vss 0 0
* low-voltage supply and load
vlv lvsrc 0 {vdd_lv}
rlv lvsrc vdd_lv 1
xdut vdd vss rst vdd_lv rst_lv por
cload rst vss 1p
cloadlv rst_lv vss 1p

.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(rst)
* cap the step: longer steps landed on the regenerative edges of the detector, where
* ngspice stopped with 'timestep too small' in about one run in five
tran 0.1u 0.66m 0 50n
wrdata wave.dat v(vdd) v(rst)
.endc
.end
