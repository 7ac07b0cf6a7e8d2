* Power-on reset detector

.subckt por_detect vdd vss a x fb g xb xr n2

* threshold load, over an n-well at vdd
* 1360 ohm/sq at typical; 31 stripes of 8.055 um with 30 bends, 270 um in the model, about 870 kohm
xr3 vdd x vdd rhigh w=0.5u l=8.055u b=30

* mirror of m6
xm5 x a vss vss sg13_hv_nmos w=4u l=1.7u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* boost, pulls a to the rail once x falls, until release
* m7 is small, so that its current where x sits after a brown-out stays below what a and r3 can take
xm7s boost m7g vdd vdd sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm7 a x boost vdd sg13_hv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* boost enable, slow to come back after a brown-out
* when the reset is asserted on a slow fall, x sits about a threshold below vdd and
* would let m7 trip the detector again at once; the long device, gated by a, holds
* m7 off for microseconds while x rises
xmu m7g n2 vdd vdd sg13_hv_pmos w=0.3u l=0.5u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xmd1 m7g n2 md vss sg13_hv_nmos w=0.3u l=0.5u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xmd2 md a vss vss sg13_hv_nmos w=0.3u l=10u as=0.1p ad=0.1p ps=1.28u pd=1.28u

* inverse of x, low threshold
* xb falls as x passes the nmos threshold, before xr adds mf2
xib xb x vdd vdd sg13_hv_pmos w=0.3u l=2u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xin xb x vss vss sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* second inverter, low threshold as well
* xr rises only once xb has cut the sample off, so that mf2 does not pull a down first
xrb xr xb vdd vdd sg13_hv_pmos w=0.3u l=2u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xrn xr xb vss vss sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* sample of a for the assert path, held once x rises
* taken only once released: in reset the boost holds a at the rail, and that level, still
* on g at a release in a supply trough, asserted RST again within a microsecond
xsa g xb sample vss sg13_hv_nmos w=0.3u l=0.5u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xsf sample fb a vss sg13_hv_nmos w=0.3u l=0.45u as=0.1p ad=0.1p ps=1.28u pd=1.28u
* clears the sample node in reset, so that it never floats and g starts from zero
xsd sample n2 vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.1p ad=0.1p ps=1.28u pd=1.28u

* coupling of x to vdd
* gate on x, channel and well on vdd; keeps x near vdd on a 1 V/ns ramp
* about 100 fF at zero bias, eight times the load of x to vss
xmcx vdd x vdd vdd sg13_hv_pmos w=8u l=7u as=2.72p ad=2.72p ps=16.68u pd=16.68u

.ends por_detect
