Power-up, then a short supply dip with fast edges

.param dip=1 edge=1e9
vsrc src 0 pwl(0 0 {vdd*0.1m} {vdd})
.end
