* Power-on reset clamp stack

.subckt por_clamp vdd vss a x fb n2 xr

* stack drops, each pmos in its own well
* 4u x 1.7u keeps 7 um2 of gate for matching; the length centres the trip in the window
xp1 n1 n1 vdd vdd sg13_hv_pmos w=4u l=1.7u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xp2 a a n1 n1 sg13_hv_pmos w=4u l=1.7u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* foot diode, matched to m5 in por_detect
xm6 a a foot vss sg13_hv_nmos w=4u l=1.7u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* cut path, conducts until x falls, and stays off while released
* the n2 device keeps the stack on its foot bias through a short dip
xmc foot x cut vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn cut n2 vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* foot bias once released
* gate on a, so that mf1 degenerates m6 by the ratio of the two; m5 then carries
* the stack current over that ratio, which sets the hysteresis; 2.4 um2 of gate keeps its
* mismatch, which moves the brown-out level about twice over, near 8 mV
xmf1 foot a bias vss sg13_hv_nmos w=0.6u l=4u as=0.2p ad=0.2p ps=1.88u pd=1.88u
xmfs bias fb vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* second foot device, added once x has risen
* less degeneration lowers m5's share, so the brown-out edge of x regenerates
xmf2 foot a drop vss sg13_hv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmf2s drop xr bias vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends por_clamp
