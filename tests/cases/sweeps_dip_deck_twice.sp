Power-up, then a short supply dip with fast edges

.param dip=1 dwell=2u edge=1e9
.param dwell=5u
vsrc src 0 pwl(0 0 {vdd*0.1m} {vdd})
.end
