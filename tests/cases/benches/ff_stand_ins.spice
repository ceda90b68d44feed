* Stand-in flip-flops and load for the flip-flop benches

* The master closes with CLK below VDD - 0.8 V and the slave with CLK above
* 0.8 V, so the two never conduct together. An open switch leaks 1 pA, so the
* storage nodes are 100 pF and hold within about 1 uV over 100 us.
.model stand_in_switch sw vt=0.75 vh=0.05 ron=0.1 roff=1e12

* store D in a master while CLK is low and pass it to a slave while CLK is high
.subckt stand_in_storage CLK D slave_out VDD VSS
Smaster D master VDD CLK stand_in_switch
Cmaster master VSS 100p
Emaster master_out VSS master VSS 1
Sslave master_out slave CLK VSS stand_in_switch
Cslave slave VSS 100p
Eslave slave_out VSS slave VSS 1
.ends

* move Q from its stored rail by two triangles, each given by its start, peak time,
* end and height; a negative height moves Q beyond the rail
.subckt stand_in_shaped CLK D Q VDD VSS params: start1=1 peak1=2 end1=3 height1=0 start2=4 peak2=5 end2=6 height2=0 resistance=100
Xstorage CLK D stored VDD VSS stand_in_storage
Vaway away VSS PWL(0 0 {start1} 0 {peak1} {height1} {end1} 0 {start2} 0 {peak2} {height2} {end2} 0)
Bshaped shaped VSS V = v(stored) > v(VDD) / 2 ? v(stored) - v(away) : v(stored) + v(away)
Rout shaped Q {resistance}
.ends

* drive Q through a resistor alone, so a heavy load settles slowly
.subckt stand_in_slow CLK D Q VDD VSS params: resistance=22k
Xstorage CLK D stored VDD VSS stand_in_storage
Rout stored Q {resistance}
.ends

* hold Q through the slave only while CLK is high, and leak it away from its rail;
* the tanh keeps the operating point solvable while Q is still undecided
.subckt stand_in_leaky CLK D Q VDD VSS params: leak=1n capacitance=1p
Smaster D master VDD CLK stand_in_switch
Cmaster master VSS 100p
Emaster master_out VSS master VSS 1
Sslave master_out Q CLK VSS stand_in_switch
Cq Q VSS {capacitance}
Bleak Q VSS I = {leak} * tanh((v(Q) - v(VDD) / 2) / 0.05)
.ends

* hold Q at its stored rail through a resistor, and couple CLK into it
.subckt stand_in_coupled CLK D Q VDD VSS params: resistance=3k coupling=3f
Xstorage CLK D stored VDD VSS stand_in_storage
Rhold stored Q {resistance}
Ccouple CLK Q {coupling}
.ends

* fail the transient with a loop that has no solution
.subckt stand_in_failing CLK D Q VDD VSS params: fail_at=1
Xstorage CLK D Q VDD VSS stand_in_storage
Bloop loop VSS V = time > {fail_at} ? (v(loop) > 0.5 ? 0 : 1) : 0
.ends

* load Q as an INV_1 input
.subckt stand_in_load A Y VDD VSS
Cin A VSS 2f
Rout Y VSS 1meg
.ends
