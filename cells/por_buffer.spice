* Power-on reset buffer chain

.subckt por_buffer vdd vss x rst fb slow n2 g xb xr

* starved pull-up, always on
* 48 um of channel in 2 um devices, because a longer device on a 5 ns edge pumps its
* quasi-static channel charge into the next small node and drives it volts below vss
* each device sits in an n-well on its own source; with wells away from the sources
* ngspice stalled at the regenerative edges
xchain vdd s1 vss por_chain

* release switch, at the foot of the chain
* every chain node then sits at vdd until release, with a DC path through the chain
xps0 slow xr s1 vdd sg13_hv_pmos w=0.3u l=0.4u as=0.1p ad=0.1p ps=1.28u pd=1.28u

* keeper, bypasses the chain once released
* completes a release that falls on a supply crest before the next trough; it acts
* through the release switch, so it lets go of slow as soon as x rises. Weak, because it
* has microseconds to act, and a strong one made ngspice stall at the release
xkp s1 n2 vdd vdd sg13_hv_pmos w=0.3u l=4u as=0.1p ad=0.1p ps=1.28u pd=1.28u

* fast pull-down while in reset
* the n2 device on slow; in the other order ngspice stalled at the assert edge
xnsn slow n2 nsm vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xns nsm x vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* assert path, the brown-out delay
* gate held at the level of a when x rose; 20 um of channel, about 1/90 of m5 by size,
* in two devices because the kit's models stop at 10 um
xsw slow xr am vss sg13_hv_nmos w=0.3u l=0.45u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xma1 am g am1 vss sg13_hv_nmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xma2 am1 g vss vss sg13_hv_nmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* clamps of the assert path while x is low
* without them the long devices' moving gate pumps its quasi-static channel charge into
* am and am1, volts beyond the rails, while the switch is open
xam am xb vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xam1 am1 xb vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.1p ad=0.1p ps=1.28u pd=1.28u

* slow node load, gate to vss
* 120 um2 of gate, about 0.5 pF once inverted
xmcs vss slow vss vss sg13_hv_nmos w=12u l=10u as=4.08p ad=4.08p ps=24.68u pd=24.68u

* second stage, with hysteresis
* in reset the device on fb feeds the pull-up and the stage releases near VDD/2; once
* released only the weak device feeds it, so above about 1.4 V the stage flips back at a
* lower level of slow than it released at (0.77 V against 0.93 V at 2.0 V, tt)
xp2 n2 slow pull vdd sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn2 n2 slow vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* twice the width of xp2, so that the release threshold and the width at 1 V/ns barely move
xp2f pull fb vdd vdd sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* always on, so that pull never floats; at 0.3 um by 8 um the assert edge at ss_cold
* was slow enough for ngspice to stall in the droop deck
xp2w pull vss vdd vdd sg13_hv_pmos w=0.3u l=2u as=0.1p ad=0.1p ps=1.28u pd=1.28u

* third stage, drives fb
xp3 fb n2 vdd vdd sg13_hv_pmos w=3u l=0.4u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xn3 fb n2 vss vss sg13_hv_nmos w=1.5u l=0.45u as=0.51p ad=0.51p ps=3.68u pd=3.68u

* output stage into 1 pF
xp4 rst fb vdd vdd sg13_hv_pmos w=16u l=0.4u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
xn4 rst fb vss vss sg13_hv_nmos w=8u l=0.45u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

.ends por_buffer
