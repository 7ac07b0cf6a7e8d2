Slow brown-out to 0.9 V

* tighter reltol: with the configuration's 1e-4, twelve of 40 mismatch samples of the
* slow fall stalled with 'timestep too small' where the reset is asserted
.option reltol=1e-5

* supply and load
* up at 10 V/ms, 100 us settled, down at 0.25 V/ms to 0.9 V, 100 us there
.param dip=0.9
.param fall={vdd*0.1m+100u}
.param low={fall+(vdd-dip)*4m}
vsrc src 0 pwl(0 0 {vdd*0.1m} {vdd} {fall} {vdd} {low} {dip} {low+100u} {dip})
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
* cap the step at 0.5 us; with 2 us steps ngspice jumped to the tripped state just
* after a slow brown-out in some runs, which runs with 50 ns steps do not show
tran 2u 11.4m 0 0.5u
wrdata wave.dat v(vdd) v(rst)
.endc
.end
