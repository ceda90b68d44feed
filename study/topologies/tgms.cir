* TGMS topology, sized by parameters

* widths in um, defaults from DFF_TGMS_1.cdl
.param tgms_wn_clkn = 0.42
.param tgms_wp_clkn = 0.64
.param tgms_wn_clkp = 0.42
.param tgms_wp_clkp = 0.64
.param tgms_wn_dn = 0.42
.param tgms_wp_dn = 0.64
.param tgms_wn_tg1 = 0.42
.param tgms_wp_tg1 = 0.42
.param tgms_wn_m2 = 0.42
.param tgms_wp_m2 = 0.64
.param tgms_wn_m3 = 0.3
.param tgms_wp_m3 = 0.3
.param tgms_wn_tg2 = 0.3
.param tgms_wp_tg2 = 0.3
.param tgms_wn_tg3 = 0.42
.param tgms_wp_tg3 = 0.42
.param tgms_wn_s2 = 0.42
.param tgms_wp_s2 = 0.64
.param tgms_wn_s3 = 0.3
.param tgms_wp_s3 = 0.3
.param tgms_wn_tg4 = 0.3
.param tgms_wp_tg4 = 0.3
.param tgms_wn_q = 0.74
.param tgms_wp_q = 1.12

* input inverter I1 present (1) or absent (0)
.param tgms_input = 1

* wiring in fF per um of device width on a net
* value from python -m avstore.study.wiring at commit f8be7ff
.param tgms_wiring = 0.87136

* pre_layout=0 as in the extracted cell, so the model adds no estimate of its own beside Cw
.subckt tgms CLK D Q VDD VSS

* local clock phases
XMN_CLKN clkn CLK VSS VSS sg13_lv_nmos w={tgms_wn_clkn * 1u} l=0.13u ng=1 m=1 pre_layout=0
XMP_CLKN clkn CLK VDD VDD sg13_lv_pmos w={tgms_wp_clkn * 1u} l=0.13u ng=1 m=1 pre_layout=0
XMN_CLKP clkp clkn VSS VSS sg13_lv_nmos w={tgms_wn_clkp * 1u} l=0.13u ng=1 m=1 pre_layout=0
XMP_CLKP clkp clkn VDD VDD sg13_lv_pmos w={tgms_wp_clkp * 1u} l=0.13u ng=1 m=1 pre_layout=0

.if (tgms_input == 1)
* input inverter
XMN_DN dn D VSS VSS sg13_lv_nmos w={tgms_wn_dn * 1u} l=0.13u ng=1 m=1 pre_layout=0
XMP_DN dn D VDD VDD sg13_lv_pmos w={tgms_wp_dn * 1u} l=0.13u ng=1 m=1 pre_layout=0
XMN_TG1 dn clkn m1 VSS sg13_lv_nmos w={tgms_wn_tg1 * 1u} l=0.13u ng=1 m=1 pre_layout=0
XMP_TG1 dn clkp m1 VDD sg13_lv_pmos w={tgms_wp_tg1 * 1u} l=0.13u ng=1 m=1 pre_layout=0
Cw_d D VSS {tgms_wiring * (tgms_wn_dn + tgms_wp_dn) * 1f}
Cw_dn dn VSS {tgms_wiring * (tgms_wn_dn + tgms_wp_dn + tgms_wn_tg1 + tgms_wp_tg1) * 1f}
.else
* D straight into the master, so Q is the complement of D
XMN_TG1 D clkn m1 VSS sg13_lv_nmos w={tgms_wn_tg1 * 1u} l=0.13u ng=1 m=1 pre_layout=0
XMP_TG1 D clkp m1 VDD sg13_lv_pmos w={tgms_wp_tg1 * 1u} l=0.13u ng=1 m=1 pre_layout=0
Cw_d D VSS {tgms_wiring * (tgms_wn_tg1 + tgms_wp_tg1) * 1f}
.endif

* master, transparent while CLK is low
XMN_M2 m2 m1 VSS VSS sg13_lv_nmos w={tgms_wn_m2 * 1u} l=0.13u ng=1 m=1 pre_layout=0
XMP_M2 m2 m1 VDD VDD sg13_lv_pmos w={tgms_wp_m2 * 1u} l=0.13u ng=1 m=1 pre_layout=0
XMN_M3 m3 m2 VSS VSS sg13_lv_nmos w={tgms_wn_m3 * 1u} l=0.13u ng=1 m=1 pre_layout=0
XMP_M3 m3 m2 VDD VDD sg13_lv_pmos w={tgms_wp_m3 * 1u} l=0.13u ng=1 m=1 pre_layout=0
XMN_TG2 m3 clkp m1 VSS sg13_lv_nmos w={tgms_wn_tg2 * 1u} l=0.13u ng=1 m=1 pre_layout=0
XMP_TG2 m3 clkn m1 VDD sg13_lv_pmos w={tgms_wp_tg2 * 1u} l=0.13u ng=1 m=1 pre_layout=0

* slave, transparent while CLK is high
XMN_TG3 m2 clkp s1 VSS sg13_lv_nmos w={tgms_wn_tg3 * 1u} l=0.13u ng=1 m=1 pre_layout=0
XMP_TG3 m2 clkn s1 VDD sg13_lv_pmos w={tgms_wp_tg3 * 1u} l=0.13u ng=1 m=1 pre_layout=0
XMN_S2 s2 s1 VSS VSS sg13_lv_nmos w={tgms_wn_s2 * 1u} l=0.13u ng=1 m=1 pre_layout=0
XMP_S2 s2 s1 VDD VDD sg13_lv_pmos w={tgms_wp_s2 * 1u} l=0.13u ng=1 m=1 pre_layout=0
XMN_S3 s3 s2 VSS VSS sg13_lv_nmos w={tgms_wn_s3 * 1u} l=0.13u ng=1 m=1 pre_layout=0
XMP_S3 s3 s2 VDD VDD sg13_lv_pmos w={tgms_wp_s3 * 1u} l=0.13u ng=1 m=1 pre_layout=0
XMN_TG4 s3 clkn s1 VSS sg13_lv_nmos w={tgms_wn_tg4 * 1u} l=0.13u ng=1 m=1 pre_layout=0
XMP_TG4 s3 clkp s1 VDD sg13_lv_pmos w={tgms_wp_tg4 * 1u} l=0.13u ng=1 m=1 pre_layout=0

* output buffer
XMN_Q Q s2 VSS VSS sg13_lv_nmos w={tgms_wn_q * 1u} l=0.13u ng=1 m=1 pre_layout=0
XMP_Q Q s2 VDD VDD sg13_lv_pmos w={tgms_wp_q * 1u} l=0.13u ng=1 m=1 pre_layout=0

* wiring
Cw_clk CLK VSS {tgms_wiring * (tgms_wn_clkn + tgms_wp_clkn) * 1f}
Cw_clkn clkn VSS {tgms_wiring * (tgms_wn_clkn + tgms_wp_clkn + tgms_wn_clkp + tgms_wp_clkp + tgms_wn_tg1 + tgms_wp_tg2 + tgms_wp_tg3 + tgms_wn_tg4) * 1f}
Cw_clkp clkp VSS {tgms_wiring * (tgms_wn_clkp + tgms_wp_clkp + tgms_wp_tg1 + tgms_wn_tg2 + tgms_wn_tg3 + tgms_wp_tg4) * 1f}
Cw_m1 m1 VSS {tgms_wiring * (tgms_wn_tg1 + tgms_wp_tg1 + tgms_wn_m2 + tgms_wp_m2 + tgms_wn_tg2 + tgms_wp_tg2) * 1f}
Cw_m2 m2 VSS {tgms_wiring * (tgms_wn_m2 + tgms_wp_m2 + tgms_wn_m3 + tgms_wp_m3 + tgms_wn_tg3 + tgms_wp_tg3) * 1f}
Cw_m3 m3 VSS {tgms_wiring * (tgms_wn_m3 + tgms_wp_m3 + tgms_wn_tg2 + tgms_wp_tg2) * 1f}
Cw_s1 s1 VSS {tgms_wiring * (tgms_wn_tg3 + tgms_wp_tg3 + tgms_wn_s2 + tgms_wp_s2 + tgms_wn_tg4 + tgms_wp_tg4) * 1f}
Cw_s2 s2 VSS {tgms_wiring * (tgms_wn_s2 + tgms_wp_s2 + tgms_wn_s3 + tgms_wp_s3 + tgms_wn_q + tgms_wp_q) * 1f}
Cw_s3 s3 VSS {tgms_wiring * (tgms_wn_s3 + tgms_wp_s3 + tgms_wn_tg4 + tgms_wp_tg4) * 1f}
Cw_q Q VSS {tgms_wiring * (tgms_wn_q + tgms_wp_q) * 1f}

.ends tgms
