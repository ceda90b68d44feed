# avstore routed block: a chain of each flip-flop type, placed and routed by ORFS on platform/avstore
export DESIGN_NAME = avstore_block
export PLATFORM = avstore
export PLATFORM_DIR = $(AVSTORE_ROOT)/platform/avstore

# the netlist is written by avstore.block, so synthesis is skipped
export VERILOG_FILES = $(BLOCK_NETLIST)
export SYNTH_NETLIST_FILES = $(BLOCK_NETLIST)
export SDC_FILE = $(AVSTORE_ROOT)/block/constraint.sdc

export CORE_UTILIZATION = 65
export PLACE_DENSITY = 0.75
# A margin of two rows puts the core's corner on the site and row grid, so snapping takes no row
# from a core this small.
export CORE_MARGIN = 6.72
export OR_SEED = 1
