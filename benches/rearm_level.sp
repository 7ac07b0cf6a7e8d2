Power-up, dip to a level and second power-up

* tighter reltol: with the configuration's 1e-4, about one run in thirty of the fast dips
* stalled with 'timestep too small' at the brown-out edges
.option reltol=1e-5

* dip level and how long it is held
.param dip=0 dwell=100u

* supply and load
* up at 10 V/ms, 200 us high, down at 1 V/us to the dip, held, up again at 10 V/ms
.param fall_end={vdd*0.1m+200u+(vdd-dip)*1u}
.param rise_end={fall_end+dwell+(vdd-dip)*0.1m}
* the stop time follows the dip and the dwell, so .csparam hands it to tran
.csparam stop_time={rise_end+300u}
vsrc src 0 pwl(0 0 {vdd*0.1m} {vdd} {vdd*0.1m+200u} {vdd} {fall_end} {dip}
+ {fall_end+dwell} {dip} {rise_end} {vdd})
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
* cap the step, as in benches/rearm.sp
tran 0.1u $&stop_time 0 50n
wrdata wave.dat v(vdd) v(rst)
.endc
.end
