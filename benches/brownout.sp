Brown-out to 1.1 V and recovery

* tighter reltol: with the configuration's 1e-4, about one run in thirty of the fast dips
* stalled with 'timestep too small' at the brown-out edges
.option reltol=1e-5

* supply and load
* up at 10 V/ms, 200 us settled, down at 1 V/us to 1.1 V, 300 us there, up at 1 V/us, 300 us settled
.param dip=1.1
.param fall={vdd*0.1m+200u}
.param low={fall+(vdd-dip)*1u}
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
save v(vdd) v(rst) v(vdd_lv) v(rst_lv)
* cap the step: longer steps landed on the regenerative edges of the detector, where
* ngspice stopped with 'timestep too small' in about one run in five
tran 0.2u 1.17m 0 50n
wrdata wave.dat v(vdd) v(rst) v(vdd_lv) v(rst_lv)
.endc
.end
