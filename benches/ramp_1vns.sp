Power-up at 1 V per ns

* load on rst and rst_lv
.param cload=1p

* supply and load
vsrc src 0 pwl(0 0 {vdd*1n} {vdd})
rsrc src vdd 1
* supply net capacitance of the chip around the macro; without it the supply node is so
* stiff that ngspice stalled at the regenerative edges in about one run in twenty
cvdd vdd vss 10p
vgnd vss 0 0
* low-voltage supply and load
vlv lvsrc 0 {vdd_lv}
rlv lvsrc vdd_lv 1
xdut vdd vss rst vdd_lv rst_lv por
cload rst vss {cload}
cloadlv rst_lv vss {cload}

.control
set wr_singlescale
set wr_vecnames

* inner nodes, for their extremes
set nodes = ( v(xdut.x) v(xdut.a) v(xdut.fb) v(xdut.slow) v(xdut.n2) v(xdut.xr) v(xdut.xb) v(xdut.g) v(xdut.xbuffer.s1) )
set nodes = ( $nodes v(xdut.xclamp.n1) v(xdut.xclamp.foot) v(xdut.xclamp.cut) v(xdut.xclamp.bias) v(xdut.xclamp.drop) )
set nodes = ( $nodes v(xdut.xdetect.boost) v(xdut.xbuffer.nsm) v(xdut.xbuffer.am) v(xdut.xbuffer.am1) )
set nodes = ( $nodes v(xdut.xdetect.sample) v(xdut.xbuffer.pull) )
set nodes = ( $nodes v(xdut.xlvshift.reset) v(xdut.xlvshift.release) v(rst_lv) )
let index = 1
while index < 24
  set nodes = ( $nodes v(xdut.xbuffer.xchain.n$&index) )
  let index = index + 1
end

save v(vdd) v(rst) v(vdd_lv) $nodes
tran 10n 100u
wrdata wave.dat v(vdd) v(rst) v(vdd_lv) $nodes
.endc
.end
