Power-up, then a brown-out dip with 1 V/us edges

* tighter reltol: with the configuration's 1e-4, about one run in thirty of the fast dips
* stalled with 'timestep too small' at the brown-out edges
.option reltol=1e-5

* floor of the dip and how long it is held there
.param vfloor=1.5 dwell=10u

* supply and load
* up at 10 V/ms, 100 us settled, down at 1 V/us to the floor, held, up at 1 V/us, 50 us settled
.param fall_start={vdd*0.1m+100u}
.param fall_end={fall_start+(vdd-vfloor)*1u}
.param rise_end={fall_end+dwell+(vdd-vfloor)*1u}
* the stop time follows the dwell, so .csparam hands it to tran
.csparam stop_time={rise_end+50u}
vsrc src 0 pwl(0 0 {vdd*0.1m} {vdd} {fall_start} {vdd} {fall_end} {vfloor}
+ {fall_end+dwell} {vfloor} {rise_end} {vdd})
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
