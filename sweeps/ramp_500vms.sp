Power-up at 500 V per ms

* supply and load
vsrc src 0 pwl(0 0 {vdd*2u} {vdd})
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
* cap the step, as in benches/ramp_10vms.sp
tran 10n 108u 0 50n
wrdata wave.dat v(vdd) v(rst)
.endc
.end
