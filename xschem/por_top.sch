v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -40 -120 -40 -80 {lab=vdd}
N -120 -120 -40 -120 {lab=vdd}
N 40 -120 40 -80 {lab=vdd_lv}
N 40 -120 160 -120 {lab=vdd_lv}
N 0 80 0 120 {lab=vss}
N -120 120 0 120 {lab=vss}
N 100 -20 160 -20 {lab=rst}
N 100 20 160 20 {lab=rst_lv}
C {por.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} -120 -120 0 0 {name=p1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -120 120 0 0 {name=p2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 160 -20 0 1 {name=p3 sig_type=std_logic lab=rst}
C {lab_pin.sym} 160 -120 0 1 {name=p4 sig_type=std_logic lab=vdd_lv}
C {lab_pin.sym} 160 20 0 1 {name=p5 sig_type=std_logic lab=rst_lv}
