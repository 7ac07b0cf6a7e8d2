Slow power cycle

* tighter reltol: with the configuration's 1e-4, twelve of 40 mismatch samples of the
* slow fall stalled with 'timestep too small' where the reset is asserted
.option reltol=1e-5

* supply and load
* up at 10 V/ms, down at 0.25 V/ms, 100 us at 0 V, up at 0.25 V/ms, at least 1 ms settled
vsrc src 0 pwl(0 0 {vdd*0.1m} {vdd} {vdd*4.1m} 0 {vdd*4.1m+100u} 0 {vdd*8.1m+100u} {vdd})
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

* shunt every node with 1 Tohm
* Without it the nominal run at tt and 125 C stops with 'timestep too small' where the
* latch lets go on the way down; the shunt draws 3 pA at most.
.option rshunt=1e12

.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(rst)
* cap the step at 0.5 us; with 2 us steps ngspice jumped to the tripped state just
* after a slow brown-out in some runs, which runs with 50 ns steps do not show
tran 2u 30.3m 0 0.5u
wrdata wave.dat v(vdd) v(rst)
.endc
.end
