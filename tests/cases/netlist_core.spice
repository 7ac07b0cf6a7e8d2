* Extracted netlist of another cell
.subckt core vdd vss rst
r1 vdd rst 1k
.ends core
