* Power-on reset clamp stack

.subckt por_clamp vdd vss a x

* stack drops, each pmos in its own well
* 2u x 2u keeps 4 um2 of gate for matching; w/l = 1 sets about 0.7 V each at the trip current
xp1 n1 n1 vdd vdd sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xp2 a a n1 n1 sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* foot diode, matched to m5 in por_detect
xm6 a a foot vss sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* cut device, opens once x falls
* wide and short, so that it adds a few mV to the drop of m6
xmc foot x vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u

.ends por_clamp
