Low-voltage supply after release

* supply and load
* vdd rises at 1 V/ms and settles first
vsrc src 0 pwl(0 0 {vdd*1m} {vdd})
rsrc src vdd 1
* supply net capacitance of the chip around the macro; without it the supply node is so
* stiff that ngspice stalled at the regenerative edges in about one run in twenty
cvdd vdd vss 10p
vgnd vss 0 0
* low-voltage supply and load, up at 1 V/us from 5 ms, long after the release
vlv lvsrc 0 pwl(0 0 5m 0 {5m+vdd_lv*1u} {vdd_lv})
rlv lvsrc vdd_lv 1
xdut vdd vss rst vdd_lv rst_lv por
cload rst vss 1p
cloadlv rst_lv vss 1p

.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(rst) v(vdd_lv) v(rst_lv) v(xdut.xlvshift.reset) v(xdut.xlvshift.release)
* cap the step: longer steps landed on the regenerative edges of the detector, where
* ngspice stopped with 'timestep too small' in about one run in five
tran 1u 5.2m 0 0.2u
wrdata wave.dat v(vdd) v(rst) v(vdd_lv) v(rst_lv) v(xdut.xlvshift.reset) v(xdut.xlvshift.release)

.endc
.end
