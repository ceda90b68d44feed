* CEL2_1 stand-in: a majority state forced low by RESET_B, with Q driven through a resistor
* Inputs load their sources with 3, 2 and 1 fF, and the state settles in 0.1 ps, so a
* delay is the output resistor's ln 2 R C and a slew its ln 4 R C.
.subckt CEL2_1 A B RESET_B Q VDD VSS
Ca A VSS 3f
Cb B VSS 2f
Creset RESET_B VSS 1f
Bnext next VSS V = v(RESET_B) > v(VDD) / 2 ? ((v(A) > v(VDD) / 2) + (v(B) > v(VDD) / 2) + (v(state) > v(VDD) / 2) > 1.5 ? v(VDD) : 0) : 0
Rstate next state 100
Cstate state VSS 1f
Bdrive drive VSS V = v(state) > v(VDD) / 2 ? v(VDD) : 0
Rout drive Q 2k
.ends CEL2_1
