* Power-on reset macro

.include por_clamp.spice
.include por_detect.spice
.include por_chain.spice
.include por_buffer.spice
.include por_lvshift.spice

.subckt por vdd vss rst vdd_lv rst_lv
xclamp vdd vss a x fb n2 xr por_clamp
xdetect vdd vss a x fb g xb xr n2 por_detect
xbuffer vdd vss x rst fb slow n2 g xb xr por_buffer
xlvshift vss fb n2 vdd_lv rst_lv por_lvshift
.ends por
