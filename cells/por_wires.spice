* Power-on reset wire loads

* Estimated routing capacitance of the schematic, to be replaced by extraction.
* Estimate: 0.1 fF per um of Metal1 or Metal2 over field, on a floor plan of about 40 um by 35 um.
.subckt por_wires vdd vss a x fb slow rst
cwa a vss 2f
cwx x vss 4f
cwfb fb vss 4f
cwslow slow vss 2f
cwrst rst vss 3f
cwsupply vdd vss 15f
.ends por_wires
