* CEL2_1 schematic: two-input Muller C-element with active-low reset
* x is the inverted state. Its pull-down is RESET_B in series with the majority of
* A, B and fb, and its pull-up is the complement: !RESET_B in parallel with the
* minority. The two networks never conduct together, so no input fights a keeper.
* fb follows the state through an inverter of its own, so a load on Q never
* reaches the feedback. The network sits on two diffusions in each row:
* nMOS  x -R- m -B1- n1 -A1- VSS   and   n2 -A2- m -B2- n2 -FB- VSS
* pMOS  VDD -R- x -B1- p1 -A1- VDD   and   p2 -A2- x -B2- p2 -FB- VDD

.SUBCKT CEL2_1 A B RESET_B Q VDD VSS
*.PININFO A:I B:I RESET_B:I Q:O VDD:B VSS:B
* pull-down of x: RESET_B & (A&B | fb&(A|B))
MN_R x RESET_B m VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN_B1 m B n1 VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN_A1 n1 A VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN_FB n2 fb VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN_A2 m A n2 VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN_B2 m B n2 VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
* pull-up of x: !RESET_B | !A&!B | !fb&(!A|!B)
MP_R x RESET_B VDD VDD sg13_lv_pmos m=1 w=0.64u l=0.13u ng=1
MP_B1 x B p1 VDD sg13_lv_pmos m=1 w=0.64u l=0.13u ng=1
MP_A1 p1 A VDD VDD sg13_lv_pmos m=1 w=0.64u l=0.13u ng=1
MP_FB p2 fb VDD VDD sg13_lv_pmos m=1 w=0.64u l=0.13u ng=1
MP_A2 x A p2 VDD sg13_lv_pmos m=1 w=0.64u l=0.13u ng=1
MP_B2 x B p2 VDD sg13_lv_pmos m=1 w=0.64u l=0.13u ng=1
* feedback inverter
MN_FBI fb x VSS VSS sg13_lv_nmos m=1 w=0.3u l=0.13u ng=1
MP_FBI fb x VDD VDD sg13_lv_pmos m=1 w=0.3u l=0.13u ng=1
* output buffer, the drive of INV_1
MN_Q Q x VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MP_Q Q x VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
.ENDS
