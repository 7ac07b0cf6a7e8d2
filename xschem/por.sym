v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_primitive=true
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
L 4 -40 -80 -40 -60 {}
L 4 0 60 0 80 {}
L 4 80 -20 100 -20 {}
L 4 40 -80 40 -60 {}
L 4 80 20 100 20 {}
B 5 -42.5 -82.5 -37.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
B 5 97.5 -22.5 102.5 -17.5 {name=rst dir=out}
B 5 37.5 -82.5 42.5 -77.5 {name=vdd_lv dir=inout}
B 5 97.5 17.5 102.5 22.5 {name=rst_lv dir=out}
T {vdd} -40 -56 0 0 0.2 0.2 {hcenter=true}
T {vdd_lv} 40 -56 0 0 0.2 0.2 {hcenter=true}
T {vss} 0 40 0 0 0.2 0.2 {hcenter=true}
T {rst} 76 -26 0 1 0.2 0.2 {}
T {rst_lv} 76 14 0 1 0.2 0.2 {}
T {@symname} 0 -12 0 0 0.3 0.3 {hcenter=true}
T {@name} 50 -78 0 0 0.2 0.2 {}
