* DFF_TGMS_1 schematic: transmission-gate master-slave flip-flop, rising edge

.SUBCKT DFF_TGMS_1 CLK D Q VDD VSS
*.PININFO CLK:I D:I Q:O VDD:B VSS:B
* local clock phases
MN_CLKN clkn CLK VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MP_CLKN clkn CLK VDD VDD sg13_lv_pmos m=1 w=0.64u l=0.13u ng=1
MN_CLKP clkp clkn VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MP_CLKP clkp clkn VDD VDD sg13_lv_pmos m=1 w=0.64u l=0.13u ng=1
* input inverter
MN_DN dn D VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MP_DN dn D VDD VDD sg13_lv_pmos m=1 w=0.64u l=0.13u ng=1
* master: transparent while CLK is low
MN_TG1 dn clkn m1 VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MP_TG1 dn clkp m1 VDD sg13_lv_pmos m=1 w=0.42u l=0.13u ng=1
MN_M2 m2 m1 VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MP_M2 m2 m1 VDD VDD sg13_lv_pmos m=1 w=0.64u l=0.13u ng=1
MN_M3 m3 m2 VSS VSS sg13_lv_nmos m=1 w=0.3u l=0.13u ng=1
MP_M3 m3 m2 VDD VDD sg13_lv_pmos m=1 w=0.3u l=0.13u ng=1
MN_TG2 m3 clkp m1 VSS sg13_lv_nmos m=1 w=0.3u l=0.13u ng=1
MP_TG2 m3 clkn m1 VDD sg13_lv_pmos m=1 w=0.3u l=0.13u ng=1
* slave: transparent while CLK is high
MN_TG3 m2 clkp s1 VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MP_TG3 m2 clkn s1 VDD sg13_lv_pmos m=1 w=0.42u l=0.13u ng=1
MN_S2 s2 s1 VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MP_S2 s2 s1 VDD VDD sg13_lv_pmos m=1 w=0.64u l=0.13u ng=1
MN_S3 s3 s2 VSS VSS sg13_lv_nmos m=1 w=0.3u l=0.13u ng=1
MP_S3 s3 s2 VDD VDD sg13_lv_pmos m=1 w=0.3u l=0.13u ng=1
MN_TG4 s3 clkn s1 VSS sg13_lv_nmos m=1 w=0.3u l=0.13u ng=1
MP_TG4 s3 clkp s1 VDD sg13_lv_pmos m=1 w=0.3u l=0.13u ng=1
* output buffer, the drive of INV_1
MN_Q Q s2 VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MP_Q Q s2 VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
.ENDS
