* TIEHL schematic: tie-high and tie-low outputs held by a feedback pair
* The node high is pulled up by a PMOS whose gate is low, and low is pulled down by
* an NMOS whose gate is high. Each output is the drain of a transistor of its own,
* so neither pin reaches a gate or a rail.

.SUBCKT TIEHL HI LO VDD VSS
*.PININFO HI:O LO:O VDD:B VSS:B
MN0 low high VSS VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MP0 high low VDD VDD sg13_lv_pmos m=1 w=0.96u l=0.13u ng=1
MN1 LO high VSS VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MP1 HI low VDD VDD sg13_lv_pmos m=1 w=0.96u l=0.13u ng=1
.ENDS
