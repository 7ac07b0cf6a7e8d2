Power-up, then a short supply dip with fast edges

* tighter reltol: with the configuration's 1e-4, about one run in thirty of the fast dips
* stalled with 'timestep too small' at the brown-out edges
.option reltol=1e-5

* dip level, how long it is held, and the slope of both dip edges in V/s
.param dip=1 dwell=2u edge=1e9

* supply and load
* up at 10 V/ms, 100 us high, down to the dip at edge, held, up again at edge
.param fall_start={vdd*0.1m+100u}
.param fall_end={fall_start+(vdd-dip)/edge}
.param rise_end={fall_end+dwell+(vdd-dip)/edge}
* the stop time follows the dip and its edges, so .csparam hands it to tran
.csparam stop_time={rise_end+30u}
vsrc src 0 pwl(0 0 {vdd*0.1m} {vdd} {fall_start} {vdd} {fall_end} {dip}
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
* cap the step at 20 ns, else ngspice takes the print step as its largest and a pulse of
* 100 ns after a 1 V/ns edge gets one or two samples
tran 0.1u $&stop_time 0 20n
wrdata wave.dat v(vdd) v(rst)
.endc
.end
