* DFF_IPP_1 schematic: implicitly pulsed flip-flop with a push-pull latch, rising edge

.SUBCKT DFF_IPP_1 CLK D Q VDD VSS
*.PININFO CLK:I D:I Q:O VDD:B VSS:B
* local clock, so that a slow CLK edge reaches the first stage and the pulse generator sharp
MN_CLKB clkb CLK VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MP_CLKB clkb CLK VDD VDD sg13_lv_pmos m=1 w=0.64u l=0.13u ng=1
MN_CLKI clki clkb VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MP_CLKI clki clkb VDD VDD sg13_lv_pmos m=1 w=0.84u l=0.13u ng=1
* first stage: sn precharged while the clock is low, discharged in the window if D is high
MP_PRE sn clki VDD VDD sg13_lv_pmos m=1 w=0.64u l=0.13u ng=1
MN_ECLK sn clki e1 VSS sg13_lv_nmos m=1 w=0.84u l=0.13u ng=1
MN_EWIN e1 ck3 e2 VSS sg13_lv_nmos m=1 w=0.84u l=0.13u ng=1
MN_ED e2 D VSS VSS sg13_lv_nmos m=1 w=0.84u l=0.13u ng=1
* sn keeper: pull-up always, pull-down only while the clock is high
MN_SNB snb sn VSS VSS sg13_lv_nmos m=1 w=0.3u l=0.13u ng=1
MP_SNB snb sn VDD VDD sg13_lv_pmos m=1 w=0.42u l=0.13u ng=1
MP_KSN sn snb VDD VDD sg13_lv_pmos m=1 w=0.15u l=0.13u ng=1
MN_KSN sn snb k1 VSS sg13_lv_nmos m=1 w=0.15u l=0.13u ng=1
MN_KCLK k1 clki VSS VSS sg13_lv_nmos m=1 w=0.15u l=0.13u ng=1
* pulse generator: ck1 falls only if sn stays high, which resets the latch and shuts the window
MN_CK1A ck1 clki c1 VSS sg13_lv_nmos m=1 w=0.3u l=0.13u ng=1
MN_CK1B c1 sn VSS VSS sg13_lv_nmos m=1 w=0.3u l=0.13u ng=1
MP_CK1A ck1 clki VDD VDD sg13_lv_pmos m=1 w=0.42u l=0.13u ng=1
MP_CK1B ck1 sn VDD VDD sg13_lv_pmos m=1 w=0.42u l=0.13u ng=1
MN_R r ck1 VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MP_R r ck1 VDD VDD sg13_lv_pmos m=1 w=0.84u l=0.13u ng=1
MN_CK3 ck3 r VSS VSS sg13_lv_nmos m=1 w=0.3u l=0.13u ng=1
MP_CK3 ck3 r VDD VDD sg13_lv_pmos m=1 w=0.42u l=0.13u ng=1
* push-pull latch: sn low sets x, r high resets it
MP_SET x sn VDD VDD sg13_lv_pmos m=1 w=0.64u l=0.13u ng=1
MN_RESET x r VSS VSS sg13_lv_nmos m=1 w=0.5u l=0.13u ng=1
MN_XB xb x VSS VSS sg13_lv_nmos m=1 w=0.3u l=0.13u ng=1
MP_XB xb x VDD VDD sg13_lv_pmos m=1 w=0.42u l=0.13u ng=1
MN_KX x xb VSS VSS sg13_lv_nmos m=1 w=0.15u l=0.13u ng=1
MP_KX x xb VDD VDD sg13_lv_pmos m=1 w=0.15u l=0.13u ng=1
* output buffer, the drive of INV_1
MN_Q Q xb VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MP_Q Q xb VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
.ENDS
