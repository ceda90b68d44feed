* IPP topology, sized by parameters

* widths in um, defaults from DFF_IPP_1.cdl
.param ipp_wn_clkb = 0.42
.param ipp_wp_clkb = 0.64
.param ipp_wn_clki = 0.42
.param ipp_wp_clki = 0.84
.param ipp_wp_pre = 0.64
.param ipp_wn_eclk = 0.84
.param ipp_wn_ewin = 0.84
.param ipp_wn_ed = 0.84
.param ipp_wn_snb = 0.3
.param ipp_wp_snb = 0.42
.param ipp_wp_ksn = 0.15
.param ipp_wn_ksn = 0.15
.param ipp_wn_kclk = 0.15
.param ipp_wn_ck1a = 0.3
.param ipp_wn_ck1b = 0.3
.param ipp_wp_ck1a = 0.42
.param ipp_wp_ck1b = 0.42
.param ipp_wn_r = 0.42
.param ipp_wp_r = 0.84
.param ipp_wn_ck3 = 0.3
.param ipp_wp_ck3 = 0.42
.param ipp_wp_set = 0.64
.param ipp_wn_reset = 0.5
.param ipp_wn_xb = 0.3
.param ipp_wp_xb = 0.42
.param ipp_wn_kx = 0.15
.param ipp_wp_kx = 0.15
.param ipp_wn_q = 0.74
.param ipp_wp_q = 1.12

* wiring in fF per um of device width on a net
* value from python -m avstore.study.wiring at commit f8be7ff
.param ipp_wiring = 0.77411

* pre_layout=0 as in the extracted cell, so the model adds no estimate of its own beside Cw
.subckt ipp CLK D Q VDD VSS

* local clock
XMN_CLKB clkb CLK VSS VSS sg13_lv_nmos w={ipp_wn_clkb * 1u} l=0.13u ng=1 m=1 pre_layout=0
XMP_CLKB clkb CLK VDD VDD sg13_lv_pmos w={ipp_wp_clkb * 1u} l=0.13u ng=1 m=1 pre_layout=0
XMN_CLKI clki clkb VSS VSS sg13_lv_nmos w={ipp_wn_clki * 1u} l=0.13u ng=1 m=1 pre_layout=0
XMP_CLKI clki clkb VDD VDD sg13_lv_pmos w={ipp_wp_clki * 1u} l=0.13u ng=1 m=1 pre_layout=0

* first stage
XMP_PRE sn clki VDD VDD sg13_lv_pmos w={ipp_wp_pre * 1u} l=0.13u ng=1 m=1 pre_layout=0
XMN_ECLK sn clki e1 VSS sg13_lv_nmos w={ipp_wn_eclk * 1u} l=0.13u ng=1 m=1 pre_layout=0
XMN_EWIN e1 ck3 e2 VSS sg13_lv_nmos w={ipp_wn_ewin * 1u} l=0.13u ng=1 m=1 pre_layout=0
XMN_ED e2 D VSS VSS sg13_lv_nmos w={ipp_wn_ed * 1u} l=0.13u ng=1 m=1 pre_layout=0

* sn keeper
XMN_SNB snb sn VSS VSS sg13_lv_nmos w={ipp_wn_snb * 1u} l=0.13u ng=1 m=1 pre_layout=0
XMP_SNB snb sn VDD VDD sg13_lv_pmos w={ipp_wp_snb * 1u} l=0.13u ng=1 m=1 pre_layout=0
XMP_KSN sn snb VDD VDD sg13_lv_pmos w={ipp_wp_ksn * 1u} l=0.13u ng=1 m=1 pre_layout=0
XMN_KSN sn snb k1 VSS sg13_lv_nmos w={ipp_wn_ksn * 1u} l=0.13u ng=1 m=1 pre_layout=0
XMN_KCLK k1 clki VSS VSS sg13_lv_nmos w={ipp_wn_kclk * 1u} l=0.13u ng=1 m=1 pre_layout=0

* pulse generator
XMN_CK1A ck1 clki c1 VSS sg13_lv_nmos w={ipp_wn_ck1a * 1u} l=0.13u ng=1 m=1 pre_layout=0
XMN_CK1B c1 sn VSS VSS sg13_lv_nmos w={ipp_wn_ck1b * 1u} l=0.13u ng=1 m=1 pre_layout=0
XMP_CK1A ck1 clki VDD VDD sg13_lv_pmos w={ipp_wp_ck1a * 1u} l=0.13u ng=1 m=1 pre_layout=0
XMP_CK1B ck1 sn VDD VDD sg13_lv_pmos w={ipp_wp_ck1b * 1u} l=0.13u ng=1 m=1 pre_layout=0
XMN_R r ck1 VSS VSS sg13_lv_nmos w={ipp_wn_r * 1u} l=0.13u ng=1 m=1 pre_layout=0
XMP_R r ck1 VDD VDD sg13_lv_pmos w={ipp_wp_r * 1u} l=0.13u ng=1 m=1 pre_layout=0
XMN_CK3 ck3 r VSS VSS sg13_lv_nmos w={ipp_wn_ck3 * 1u} l=0.13u ng=1 m=1 pre_layout=0
XMP_CK3 ck3 r VDD VDD sg13_lv_pmos w={ipp_wp_ck3 * 1u} l=0.13u ng=1 m=1 pre_layout=0

* push-pull latch
XMP_SET x sn VDD VDD sg13_lv_pmos w={ipp_wp_set * 1u} l=0.13u ng=1 m=1 pre_layout=0
XMN_RESET x r VSS VSS sg13_lv_nmos w={ipp_wn_reset * 1u} l=0.13u ng=1 m=1 pre_layout=0
XMN_XB xb x VSS VSS sg13_lv_nmos w={ipp_wn_xb * 1u} l=0.13u ng=1 m=1 pre_layout=0
XMP_XB xb x VDD VDD sg13_lv_pmos w={ipp_wp_xb * 1u} l=0.13u ng=1 m=1 pre_layout=0
XMN_KX x xb VSS VSS sg13_lv_nmos w={ipp_wn_kx * 1u} l=0.13u ng=1 m=1 pre_layout=0
XMP_KX x xb VDD VDD sg13_lv_pmos w={ipp_wp_kx * 1u} l=0.13u ng=1 m=1 pre_layout=0

* output buffer
XMN_Q Q xb VSS VSS sg13_lv_nmos w={ipp_wn_q * 1u} l=0.13u ng=1 m=1 pre_layout=0
XMP_Q Q xb VDD VDD sg13_lv_pmos w={ipp_wp_q * 1u} l=0.13u ng=1 m=1 pre_layout=0

* wiring
Cw_clk CLK VSS {ipp_wiring * (ipp_wn_clkb + ipp_wp_clkb) * 1f}
Cw_d D VSS {ipp_wiring * ipp_wn_ed * 1f}
Cw_q Q VSS {ipp_wiring * (ipp_wn_q + ipp_wp_q) * 1f}
Cw_clkb clkb VSS {ipp_wiring * (ipp_wn_clkb + ipp_wp_clkb + ipp_wn_clki + ipp_wp_clki) * 1f}
Cw_clki clki VSS {ipp_wiring * (ipp_wn_clki + ipp_wp_clki + ipp_wp_pre + ipp_wn_eclk + ipp_wn_kclk + ipp_wn_ck1a + ipp_wp_ck1a) * 1f}
Cw_sn sn VSS {ipp_wiring * (ipp_wp_pre + ipp_wn_eclk + ipp_wn_snb + ipp_wp_snb + ipp_wp_ksn + ipp_wn_ksn + ipp_wn_ck1b + ipp_wp_ck1b + ipp_wp_set) * 1f}
Cw_e1 e1 VSS {ipp_wiring * (ipp_wn_eclk + ipp_wn_ewin) * 1f}
Cw_e2 e2 VSS {ipp_wiring * (ipp_wn_ewin + ipp_wn_ed) * 1f}
Cw_snb snb VSS {ipp_wiring * (ipp_wn_snb + ipp_wp_snb + ipp_wp_ksn + ipp_wn_ksn) * 1f}
Cw_k1 k1 VSS {ipp_wiring * (ipp_wn_ksn + ipp_wn_kclk) * 1f}
Cw_ck1 ck1 VSS {ipp_wiring * (ipp_wn_ck1a + ipp_wp_ck1a + ipp_wp_ck1b + ipp_wn_r + ipp_wp_r) * 1f}
Cw_c1 c1 VSS {ipp_wiring * (ipp_wn_ck1a + ipp_wn_ck1b) * 1f}
Cw_r r VSS {ipp_wiring * (ipp_wn_r + ipp_wp_r + ipp_wn_ck3 + ipp_wp_ck3 + ipp_wn_reset) * 1f}
Cw_ck3 ck3 VSS {ipp_wiring * (ipp_wn_ck3 + ipp_wp_ck3 + ipp_wn_ewin) * 1f}
Cw_x x VSS {ipp_wiring * (ipp_wp_set + ipp_wn_reset + ipp_wn_xb + ipp_wp_xb + ipp_wn_kx + ipp_wp_kx) * 1f}
Cw_xb xb VSS {ipp_wiring * (ipp_wn_xb + ipp_wp_xb + ipp_wn_kx + ipp_wp_kx + ipp_wn_q + ipp_wp_q) * 1f}

.ends ipp
