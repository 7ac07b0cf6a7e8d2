* Power-on reset low-voltage output

.subckt por_lvshift vss fb n2 vdd_lv rst_lv

* default pull of the reset node, thick gate
* on whenever fb is low, including while vdd is absent; fb at the supply turns it off,
* so it draws no current once released
xpd reset fb vdd_lv vdd_lv sg13_hv_pmos w=0.3u l=1u as=0.1p ad=0.1p ps=1.28u pd=1.28u

* inputs, thick gate
* fb pulls the reset node down at release; n2 pulls the release node down on an assertion
xnf reset fb vss vss sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnn release n2 vss vss sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* latch on vdd_lv
* both pull-ups weak, so that either input overpowers them at the lowest release supply;
* no pull-down on the reset node, so the default pull always wins once vdd is absent
xpa reset release vdd_lv vdd_lv sg13_lv_pmos w=0.3u l=1u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xpb release reset vdd_lv vdd_lv sg13_lv_pmos w=0.3u l=1u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xnb release reset vss vss sg13_lv_nmos w=0.3u l=0.5u as=0.1p ad=0.1p ps=1.28u pd=1.28u

* output stage into 1 pF
xpo rst_lv release vdd_lv vdd_lv sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xno rst_lv release vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends por_lvshift
