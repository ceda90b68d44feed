# avstore routed block: a chain of each flip-flop type, placed and routed by ORFS on platform/avstore
export DESIGN_NAME = avstore_block
export PLATFORM = avstore
export PLATFORM_DIR = $(AVSTORE_ROOT)/platform/avstore

# the netlist is written by avstore.block, so synthesis is skipped
export VERILOG_FILES = $(BLOCK_NETLIST)
export SYNTH_NETLIST_FILES = $(BLOCK_NETLIST)
export SDC_FILE = $(AVSTORE_ROOT)/block/constraint.sdc

export CORE_UTILIZATION = 40
export CORE_MARGIN = 4
export OR_SEED = 1

# Until BUF_2 exists there is no buffer: the resizer step is passed over and there is no
# clock tree, so the clock is routed as a signal net.
export PRE_RESIZE_TCL = $(AVSTORE_ROOT)/block/skip_resize.tcl
export PRE_CTS_TCL = $(AVSTORE_ROOT)/block/skip_cts.tcl
export SKIP_INCREMENTAL_REPAIR = 1
export SKIP_REPAIR_TIE_FANOUT = 1
export REMOVE_ABC_BUFFERS = 1
export GPL_TIMING_DRIVEN = 0
