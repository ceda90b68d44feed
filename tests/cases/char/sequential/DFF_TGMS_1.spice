* DFF_TGMS_1 stand-in: the schematic devices with no wiring capacitance
.subckt DFF_TGMS_1 CLK D Q VDD VSS
XN_CLKN clkn CLK VSS VSS sg13_lv_nmos w=0.42u l=0.13u
XP_CLKN clkn CLK VDD VDD sg13_lv_pmos w=0.64u l=0.13u
XN_CLKP clkp clkn VSS VSS sg13_lv_nmos w=0.42u l=0.13u
XP_CLKP clkp clkn VDD VDD sg13_lv_pmos w=0.64u l=0.13u
XN_DN dn D VSS VSS sg13_lv_nmos w=0.42u l=0.13u
XP_DN dn D VDD VDD sg13_lv_pmos w=0.64u l=0.13u
XN_TG1 dn clkn m1 VSS sg13_lv_nmos w=0.42u l=0.13u
XP_TG1 dn clkp m1 VDD sg13_lv_pmos w=0.42u l=0.13u
XN_M2 m2 m1 VSS VSS sg13_lv_nmos w=0.42u l=0.13u
XP_M2 m2 m1 VDD VDD sg13_lv_pmos w=0.64u l=0.13u
XN_M3 m3 m2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XP_M3 m3 m2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XN_TG2 m3 clkp m1 VSS sg13_lv_nmos w=0.3u l=0.13u
XP_TG2 m3 clkn m1 VDD sg13_lv_pmos w=0.3u l=0.13u
XN_TG3 m2 clkp s1 VSS sg13_lv_nmos w=0.42u l=0.13u
XP_TG3 m2 clkn s1 VDD sg13_lv_pmos w=0.42u l=0.13u
XN_S2 s2 s1 VSS VSS sg13_lv_nmos w=0.42u l=0.13u
XP_S2 s2 s1 VDD VDD sg13_lv_pmos w=0.64u l=0.13u
XN_S3 s3 s2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XP_S3 s3 s2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XN_TG4 s3 clkn s1 VSS sg13_lv_nmos w=0.3u l=0.13u
XP_TG4 s3 clkp s1 VDD sg13_lv_pmos w=0.3u l=0.13u
XN_Q Q s2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XP_Q Q s2 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends DFF_TGMS_1
