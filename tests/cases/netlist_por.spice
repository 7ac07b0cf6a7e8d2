* Extracted netlist with the measured cell
.subckt por vdd vss rst
r1 vdd rst 1k
.ends por
