* INV_1 ports only, for deck timing checks
.subckt INV_1 A Y VDD VSS
.ends INV_1
