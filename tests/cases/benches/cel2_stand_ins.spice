* Stand-in C-elements and load for the CEL2_1 benches

* A switch closes with its control above 0.8 V, so at the 1.08 V test supply an
* input closes the pull-up above 0.8 V and the pull-down below 0.28 V, and the two
* never conduct together. An open switch leaks 1 pA, so the 100 pF state holds
* within about 1 uV over 100 us.
.model stand_in_switch sw vt=0.75 vh=0.05 ron=0.1 roff=1e12

* set the state when A, B and RESET_B are high, clear it when A and B are low or RESET_B is low
.subckt stand_in_c_element A B RESET_B state VDD VSS params: capacitance=100p
Sup_a VDD up_a A VSS stand_in_switch
Sup_b up_a up_b B VSS stand_in_switch
Sup_reset up_b state RESET_B VSS stand_in_switch
Sdown_a state down_a VDD A stand_in_switch
Sdown_b down_a VSS VDD B stand_in_switch
Sreset state VSS VDD RESET_B stand_in_switch
Cstate state VSS {capacitance}
.ends

* move Q from its stored rail by two triangles, each given by its start, peak time,
* end and height; a negative height moves Q beyond the rail
.subckt stand_in_shaped A B RESET_B Q VDD VSS params: start1=1 peak1=2 end1=3 height1=0 start2=4 peak2=5 end2=6 height2=0
Xstate A B RESET_B stored VDD VSS stand_in_c_element
Vaway away VSS PWL(0 0 {start1} 0 {peak1} {height1} {end1} 0 {start2} 0 {peak2} {height2} {end2} 0)
Bshaped shaped VSS V = v(stored) > v(VDD) / 2 ? v(stored) - v(away) : v(stored) + v(away)
Rout shaped Q 100
.ends

* the same, with the triangles scaled by lead_a while A is high and B low, and by
* lead_b while B is high and A low, so that a cell and its swapped twin differ
.subckt stand_in_sided A B RESET_B Q VDD VSS params: start1=1 peak1=2 end1=3 height1=0 start2=4 peak2=5 end2=6 height2=0 lead_a=1 lead_b=1
Xstate A B RESET_B stored VDD VSS stand_in_c_element
Vaway away VSS PWL(0 0 {start1} 0 {peak1} {height1} {end1} 0 {start2} 0 {peak2} {height2} {end2} 0)
Bscale scale VSS V = v(A) > v(B) ? {lead_a} : {lead_b}
Bshaped shaped VSS V = v(stored) > v(VDD) / 2 ? v(stored) - v(away) * v(scale) : v(stored) + v(away) * v(scale)
Rout shaped Q 100
.ends

* drive Q only while A and B agree or RESET_B is low, and leak it away from its
* rail; the tanh keeps the operating point solvable while Q is still undecided
.subckt stand_in_leaky A B RESET_B Q VDD VSS params: leak=1n capacitance=1p
Xstate A B RESET_B Q VDD VSS stand_in_c_element capacitance={capacitance}
Bleak Q VSS I = {leak} * tanh((v(Q) - v(VDD) / 2) / 0.05)
.ends

* Follow RESET_B through an ideal delay. The line is matched at both ends, so
* far is half of drive, which is twice RESET_B.
.subckt stand_in_delayed A B RESET_B Q VDD VSS params: delay=1n
Edrive drive VSS RESET_B VSS 2
Rsend drive near 50
Tdelay near VSS far VSS z0=50 td={delay}
Rfar far VSS 50
Eq Q VSS far VSS 1
.ends

* Hold Q at VDD until RESET_B falls through half of VDD, then discharge it
* through a resistor into its own capacitor and the load. A sense of -1 swaps
* the edge, so Q is discharged while RESET_B is high.
.model stand_in_edge sw vt=0 vh=1m ron=0.1 roff=1e12
.subckt stand_in_discharged A B RESET_B Q VDD VSS params: resistance=10k capacitance=20f sense=1
Bcontrol control VSS V = {sense} * (v(VDD) / 2 - v(RESET_B))
Shold VDD Q VSS control stand_in_edge
Sdischarge Q discharge control VSS stand_in_edge
Rdischarge discharge VSS {resistance}
Cq Q VSS {capacitance}
.ends

* fail the transient with a loop that has no solution
.subckt stand_in_failing A B RESET_B Q VDD VSS params: fail_at=1
Xstate A B RESET_B Q VDD VSS stand_in_c_element
Bloop loop VSS V = time > {fail_at} ? (v(loop) > 0.5 ? 0 : 1) : 0
.ends

* load Q as an INV_1 input
.subckt stand_in_load A Y VDD VSS
Cin A VSS 2f
Rout Y VSS 1meg
.ends
