* Power-on reset buffer chain

.subckt por_buffer vdd vss x rst fb slow

* release switch
* short, because a long switch pumps its channel charge into s1 and drives it far below vss
xps0 s1 x vdd vdd sg13_hv_pmos w=0.3u l=0.4u as=0.1p ad=0.1p ps=1.28u pd=1.28u

* starved pull-up, always on
* twelve 0.3u x 10u devices in series, in pairs, each pair in an n-well tied to its top source
* with the wells on vdd ngspice stalls at the trip with 'timestep too small'
xps1 s2 vss s1 s1 sg13_hv_pmos w=0.3u l=10u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xps2 s3 vss s2 s1 sg13_hv_pmos w=0.3u l=10u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xps3 s4 vss s3 s3 sg13_hv_pmos w=0.3u l=10u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xps4 s5 vss s4 s3 sg13_hv_pmos w=0.3u l=10u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xps5 s6 vss s5 s5 sg13_hv_pmos w=0.3u l=10u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xps6 s7 vss s6 s5 sg13_hv_pmos w=0.3u l=10u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xps7 s8 vss s7 s7 sg13_hv_pmos w=0.3u l=10u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xps8 s9 vss s8 s7 sg13_hv_pmos w=0.3u l=10u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xps9 s10 vss s9 s9 sg13_hv_pmos w=0.3u l=10u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xps10 s11 vss s10 s9 sg13_hv_pmos w=0.3u l=10u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xps11 s12 vss s11 s11 sg13_hv_pmos w=0.3u l=10u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xps12 slow vss s12 s11 sg13_hv_pmos w=0.3u l=10u as=0.1p ad=0.1p ps=1.28u pd=1.28u

* fast pull-down of the reset edge
xns slow x vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* slow node load, gate to vss
* 50 um2 of gate, about 0.2 pF once inverted
xmcs vss slow vss vss sg13_hv_nmos w=10u l=5u as=3.4p ad=3.4p ps=20.68u pd=20.68u

* keeper, regenerates the first crossing
* weak, so that xns wins when x rises on the next power-up
xmk slow n2 vdd vdd sg13_hv_pmos w=0.3u l=1u as=0.1p ad=0.1p ps=1.28u pd=1.28u

* second stage
xp2 n2 slow vdd vdd sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn2 n2 slow vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* third stage, drives fb
xp3 fb n2 vdd vdd sg13_hv_pmos w=3u l=0.4u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xn3 fb n2 vss vss sg13_hv_nmos w=1.5u l=0.45u as=0.51p ad=0.51p ps=3.68u pd=3.68u

* output stage into 1 pF
xp4 rst fb vdd vdd sg13_hv_pmos w=16u l=0.4u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
xn4 rst fb vss vss sg13_hv_nmos w=8u l=0.45u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

.ends por_buffer
