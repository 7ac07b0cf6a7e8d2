Standing current after release

* supply and load
vsrc src 0 pwl(0 0 {vdd*0.1m} {vdd})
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
save i(vsrc) i(vlv) v(rst)
* cap the step: longer steps landed on the regenerative edges of the detector, where
* ngspice stopped with 'timestep too small' in about one run in five
tran 0.1u 0.6m 0 0.1u

* mean over the last 100 us, well after release
meas tran isupply avg i(vsrc) from=0.5m to=0.6m
meas tran ilowvoltage avg i(vlv) from=0.5m to=0.6m
let idd = -isupply*1e6
let idd_lv = -ilowvoltage*1e6
print idd idd_lv
.endc
.end
