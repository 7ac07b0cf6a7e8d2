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
* the pMOS takes its source from pull: the reset pull-up feeds it in reset, the released
* pull-up alone once released
xp2 n2 slow pull vdd sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn2 n2 slow vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* reset pull-ups, on fbn and on fb
* fbn is low from the first nanoseconds of a fast power-up, while fb rides near VDD/2; at a
* slow start below the device thresholds fb leans low sooner than fbn, and the pull-up on
* fbn alone left n2 undecided under the supply sine at ss_cold
xp2f pull fbn vdd vdd sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xp2b pull fb vdd vdd sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* released pull-up, a mirror of the current that the held gate g sets in xnr
* that current does not grow with the supply, so the stage flips back where xn2 carries
* it, a level of slow that moves by less than 60 mV from 1.6 V to 3.3 V (0.34 to 0.71 V over
* corners and g); a pull-up on vss flipped back at a level that rose with the supply, past
* where a late release leaves slow
xp2m pull pb vdd vdd sg13_hv_pmos w=0.3u l=3u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xpr pb pb vdd vdd sg13_hv_pmos w=0.3u l=3u as=0.1p ad=0.1p ps=1.28u pd=1.28u
* the narrowest and longest device, for the standing current
xnr pb g vss vss sg13_hv_nmos w=0.3u l=10u as=0.1p ad=0.1p ps=1.28u pd=1.28u

* switch of the reset pull-up on fbn, an inverter of n2
* the weak pMOS holds fbn low until n2 is well down
xpfn fbn n2 vdd vdd sg13_hv_pmos w=0.3u l=1u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xnfn fbn n2 vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* third stage, drives fb
xp3 fb n2 vdd vdd sg13_hv_pmos w=3u l=0.4u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xn3 fb n2 vss vss sg13_hv_nmos w=1.5u l=0.45u as=0.51p ad=0.51p ps=3.68u pd=3.68u

* fb load, gate to vss
* keeps fb low while a fast power-up is still below the device thresholds, so that an
* unloaded RST follows VDD; 20 um2 of gate coupled RST down to 0.45 VDD near 1 V
xmcb vss fb vss vss sg13_hv_nmos w=3u l=2u as=1.02p ad=1.02p ps=6.68u pd=6.68u

* output stage into 1 pF
xp4 rst fb vdd vdd sg13_hv_pmos w=16u l=0.4u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
xn4 rst fb vss vss sg13_hv_nmos w=8u l=0.45u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

.ends por_buffer
