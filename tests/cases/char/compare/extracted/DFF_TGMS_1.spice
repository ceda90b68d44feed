* DFF_TGMS_1 ports only, for deck timing checks
.subckt DFF_TGMS_1 CLK D Q VDD VSS
.ends DFF_TGMS_1
