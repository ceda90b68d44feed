* Stand-in that never captures, for the study session's memory

* pin loads in fF
.param quiet_clock_ff = 2
.param quiet_data_ff = 1

.subckt quiet CLK D Q VDD VSS
Cclock CLK VSS {quiet_clock_ff * 1f}
Cdata D VSS {quiet_data_ff * 1f}
Rq Q VSS 1k
.ends quiet
