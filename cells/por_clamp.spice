* Power-on reset clamp stack

.subckt por_clamp vdd vss a x

* stack drops, each pmos in its own well
* 4u x 2u keeps 8 um2 of gate for matching; the length centres the trip in the window
xp1 n1 n1 vdd vdd sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xp2 a a n1 n1 sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* foot diode, matched to m5 in por_detect
xm6 a a foot vss sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* cut device, opens once x falls
* adds a few mV to the drop of m6; small, because its gate loads x
xmc foot x vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends por_clamp
