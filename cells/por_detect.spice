* Power-on reset detector

.subckt por_detect vdd vss a x fb

* threshold load, over an n-well at vdd
* 1360 ohm/sq at typical; 31 stripes of 8.055 um with 30 bends, 270 um in the model, about 800 kohm
xr3 vdd x vdd rhigh w=0.5u l=8.055u b=30

* mirror of m6
xm5 x a vss vss sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* boost, pulls a to the rail once x falls
xm7 a x vdd vdd sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* latch feedback
* long, so that a leftover fb after a collapse loses to r3 on the next ramp
xm8 x fb vss vss sg13_hv_nmos w=0.3u l=4u as=0.1p ad=0.1p ps=1.28u pd=1.28u

* coupling of x to vdd
* gate on x, channel and well on vdd; keeps x near vdd on a 1 V/ns ramp
* about 100 fF at zero bias, eight times the load of x to vss
xmcx vdd x vdd vdd sg13_hv_pmos w=8u l=7u as=2.72p ad=2.72p ps=16.68u pd=16.68u

.ends por_detect
