Brown-out on a 0.05 V/us edge to 1.1 V

* tighter reltol, as in brownout.sp, whose brown-out edges stalled with
* 'timestep too small' with the configuration's 1e-4
.option reltol=1e-5

* supply and load
* up at 10 V/ms, 100 us settled, down at 0.05 V/us to 1.1 V, 300 us there, up at 1 V/us, 100 us settled
.param dip=1.1
.param fall={vdd*0.1m+100u}
.param low={fall+(vdd-dip)*20u}
.param rise={low+300u}
vsrc src 0 pwl(0 0 {vdd*0.1m} {vdd} {fall} {vdd} {low} {dip} {rise} {dip} {rise+(vdd-dip)*1u} {vdd})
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
save v(vdd) v(rst) v(xdut.x)
* the stop time gives 100 us settled at 3.6 V, the highest corner supply, and more below it;
* the step is capped as in brownout.sp, where longer steps stalled on the detector's edges
tran 0.2u 0.913m 0 50n
wrdata wave.dat v(vdd) v(rst) v(xdut.x)
.endc
.end
