Release that falls in a supply dip

* tighter reltol, as in brownout.sp
.option reltol=1e-5

* supply and load
* up at 1 V/ns, 100 ns there, down at 1 V/ns to 1.1 V, 10 us there, up at 1 V/us, 50 us settled;
* the trip on the spike is released during the dip, which is shorter than the brown-out delay
.param dip=1.1
.param top={vdd*1n}
.param fall={top+100n}
.param low={fall+(vdd-dip)*1n}
.param rise={low+10u}
vsrc src 0 pwl(0 0 {top} {vdd} {fall} {vdd} {low} {dip} {rise} {dip} {rise+(vdd-dip)*1u} {vdd})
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
tran 10n 65u 0 20n
wrdata wave.dat v(vdd) v(rst)
* RST in the second half of the dip, after the release at every corner
meas tran rst_dip max v(rst) from=6u to=10u
.endc
.end
