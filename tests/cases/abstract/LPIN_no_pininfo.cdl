* LPIN test case without its .PININFO line

.SUBCKT LPIN A Z VDD VSS
MN0 Z A VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MP0 Z A VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
.ENDS
