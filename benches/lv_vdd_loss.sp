Low-voltage output with VDD lost

* supply and load
* vdd up at 1 V/us after vdd_lv, then lost at 1 V/us, faster than the brown-out detector acts
vsrc src 0 pwl(0 0 2u 0 {2u+vdd*1u} {vdd} 30u {vdd} {30u+vdd*1u} 0)
rsrc src vdd 1
* supply net capacitance of the chip around the macro; without it the supply node is so
* stiff that ngspice stalled at the regenerative edges in about one run in twenty
cvdd vdd vss 10p
vgnd vss 0 0
* low-voltage supply and load, up at 1 V/us first and kept up
vlv lvsrc 0 pwl(0 0 {vdd_lv*1u} {vdd_lv})
rlv lvsrc vdd_lv 1
xdut vdd vss rst vdd_lv rst_lv por
cload rst vss 1p
cloadlv rst_lv vss 1p

.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(rst) v(vdd_lv) v(rst_lv)
tran 10n 100u 0 20n
wrdata wave.dat v(vdd) v(rst) v(vdd_lv) v(rst_lv)
.endc
.end
