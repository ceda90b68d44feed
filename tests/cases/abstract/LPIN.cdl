* LPIN test case: an L-shaped input pin and one output

.SUBCKT LPIN A Z VDD VSS
*.PININFO A:I Z:O VDD:B VSS:B
MN0 Z A VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MP0 Z A VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
.ENDS
