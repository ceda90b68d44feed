* DFF_TGMS_1 stand-in with a setup time of exactly 40 ps for D rising

* acc integrates D times the complement of CLK, each as a share of VDD, at 10 mV
* a ps. With D's ramp over before CLK's begins, the integral is the time from D's
* 50 % point to CLK's, and it is linear between the sources' PWL corners, which are
* time breakpoints, so the integration is exact at any step. Q follows CLK, delayed
* 50 ps by an ideal line so that acc has stopped, only if acc passed 0.4 V (a 40 ps
* lead). Q holds no state while CLK is low, so the stand-in serves a setup search
* of D rising and nothing else.
.subckt DFF_TGMS_1 CLK D Q VDD VSS
Bacc VSS acc I = 10m * v(D) / v(VDD) * (1 - v(CLK) / v(VDD))
Cacc acc VSS 1p
Racc acc VSS 1e12

* delay CLK through a matched line, so late follows CLK
Eclock sent VSS CLK VSS 2
Rsend sent near 50
Tclock near VSS late VSS z0=50 td=50p
Rlate late VSS 50

* drive Q from the delayed CLK if acc passed 0.4 V
Bq drive VSS V = v(late) * (1 + tanh((v(acc) - 0.4) / 1m)) / 2
Rq drive Q 20
Cq Q VSS 2p
.ends DFF_TGMS_1
