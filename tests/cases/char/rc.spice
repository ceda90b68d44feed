* RC stand-in: 10 kohm into 10 fF, a 100 ps time constant
.subckt RC in out
R1 in out 10k
C1 out 0 10f
.ends RC
