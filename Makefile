# avstore build

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
FLOW_HOME ?= /opt/orfs/flow
export FLOW_HOME
export PDK := ihp-sg13g2
export OMP_NUM_THREADS := 1

VENV := .venv
PYTHON := $(VENV)/bin/python
CONFIG := signoff/avstore.toml
CELL ?=
CORNER ?=
CORNERS := $(foreach corner,$(CORNER),--corner $(corner))
LIBRARIES := $(foreach corner,typ_1p20V_25C slow_1p08V_125C,--lib build/views/avstore_$(corner).lib)
# kit cells that the benches measure, extracted as avstore's own
KIT_CELLS := sg13g2_inv_1 sg13g2_dfrbp_1 sg13g2_inv_4 sg13g2_buf_2
FLIPFLOPS := DFF_TGMS_1 DFF_IPP_1
# each of ours before the kit cell it is compared with
DRIVERS := INV_4 sg13g2_inv_4 BUF_2 sg13g2_buf_2

.PHONY: all venv gds lef views extract char liberty verilog datasheets fo4 centres study compare characterisation platform block probe block-report signoff pytest pending test clean

all: lef extract verilog datasheets

venv: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	python3.11 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

gds: venv
	$(PYTHON) -m avstore.layout gds $(CELL)

lef: gds
	$(PYTHON) -m avstore.layout lef $(CELL)

views: lef verilog platform
	$(PYTHON) -m avstore.layout views
	$(PYTHON) -m avstore.char views
	mkdir -p platform/avstore && cp build/views/platform/* platform/avstore/

extract: gds
	signoff extract $(CONFIG) $(CELL)
	signoff extract $(CONFIG) $(KIT_CELLS)

RUN_CHAR = $(PYTHON) -m avstore.char run $(CORNERS) $(CELL)
RUN_LIBERTY = $(PYTHON) -m avstore.char liberty $(CORNERS)
RUN_VERILOG = $(PYTHON) -m avstore.char verilog $(CELL)
RUN_DATASHEETS = $(PYTHON) -m avstore.char.datasheet $(LIBRARIES) --gds-dir build/gds --out build/datasheets \
	$(if $(CELL),$(CELL),$$($(PYTHON) -m avstore.layout cells))
RUN_FO4 = $(PYTHON) -m avstore.char.fo4 $(CORNERS)
RUN_CENTRES = $(PYTHON) -m avstore.char.centres $(CORNERS) $(CELL)
GRID ?= coarse
RUN_STUDY = $(PYTHON) -m avstore.study run --grid $(GRID) $(CORNERS)
RUN_COMPARE = $(PYTHON) -m avstore.char.compare $(CORNERS) $(FLIPFLOPS) sg13g2_dfrbp_1 --drivers $(DRIVERS) --report

char: lef extract
	$(RUN_CHAR)

liberty: char
	$(RUN_LIBERTY)

verilog: liberty
	$(RUN_VERILOG)

datasheets: verilog
	$(RUN_DATASHEETS)

fo4: extract
	$(RUN_FO4)

# the study's sessions of one grid, one a corner, written to build/study/CORNER/points.csv
study: fo4
	$(RUN_STUDY)

# every table cell's centre, and the flip-flops' setup and hold between their grid points, simulated
# against bilinear interpolation in build/views' Liberty files
centres: liberty
	$(RUN_CENTRES)

# the routed block of every row cell, by OpenROAD-flow-scripts on platform/avstore
BLOCK := build/block
ORFS = $(MAKE) --no-print-directory -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/block/config.mk \
	AVSTORE_ROOT=$(CURDIR) BLOCK_NETLIST=$(CURDIR)/$(BLOCK)/avstore_block.v WORK_HOME=$(CURDIR)/$(BLOCK)/work \
	NUM_CORES=$(shell nproc)
RUN_BLOCK = rm -rf $(BLOCK) && mkdir -p $(BLOCK) \
	&& $(PYTHON) -m avstore.block --out $(BLOCK)/avstore_block.v \
	&& $(ORFS) finish > $(BLOCK)/orfs.out 2>&1 || { tail -40 $(BLOCK)/orfs.out; exit 1; }; \
	cp $(BLOCK)/work/results/avstore/avstore_block/base/6_final.odb $(BLOCK)/work/results/avstore/avstore_block/base/6_final.gds $(BLOCK)/ \
	&& echo "block: $(BLOCK)/6_final.odb and $(BLOCK)/6_final.gds"

block: lef
	$(RUN_BLOCK)

# how full a block can be: PROBE_FLIPFLOPS flip-flops in chains, routed at PROBE_UTILISATION % of the core
PROBE_FLIPFLOPS ?= 500
PROBE_UTILISATION ?= 70
PROBE := build/probe/$(PROBE_FLIPFLOPS)_$(PROBE_UTILISATION)
probe: lef
	rm -rf $(PROBE) && mkdir -p $(PROBE) \
	&& $(PYTHON) -m avstore.block --probe $(PROBE_FLIPFLOPS) --out $(PROBE)/avstore_probe.v
	$(MAKE) --no-print-directory -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/block/config.mk \
	  AVSTORE_ROOT=$(CURDIR) BLOCK_NETLIST=$(CURDIR)/$(PROBE)/avstore_probe.v WORK_HOME=$(CURDIR)/$(PROBE)/work \
	  DESIGN_NAME=avstore_probe CORE_UTILIZATION=$(PROBE_UTILISATION) PLACE_DENSITY_LB_ADDON=0.2 \
	  NUM_CORES=$(shell nproc) route > $(PROBE)/orfs.out 2>&1; \
	echo "probe of $(PROBE_FLIPFLOPS) flip-flops at $(PROBE_UTILISATION) %: ORFS exited $$?"; \
	grep -h "Effective utilization\|ERROR\|Number of violations" $(PROBE)/orfs.out $(PROBE)/work/logs/avstore/avstore_probe/base/5_2_route.log 2>/dev/null | tail -4; \
	for failed in $(PROBE)/work/results/avstore/avstore_probe/base/3_5_place_dp-failed.odb $(PROBE)/work/results/avstore/avstore_probe/base/4_1_error.odb; do \
	  if [ -f $$failed ]; then $(PYTHON) -m avstore.block --gaps $$failed; fi; \
	done

# timing and power of the routed block at every corner, written to the committed report
block-report:
	$(PYTHON) -m avstore.block --report doc/block.rst

# the platform files, written from the row template to build/views/platform
platform: venv
	$(PYTHON) -m avstore.platform --out build/views/platform $$($(PYTHON) -m avstore.layout cells)

# the flip-flops, inverter and buffer beside the kit's own, written to the committed report
compare: lef extract
	$(RUN_COMPARE) doc/kit_comparison.rst

# every characterisation step on what lef and extract have built
characterisation:
	$(RUN_CHAR)
	$(RUN_LIBERTY)
	$(RUN_VERILOG)
	$(RUN_DATASHEETS)
	$(RUN_FO4)

signoff: lef
	signoff run $(CONFIG)

pytest: venv
	$(PYTHON) -m pytest -q tests

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

test: venv
	@status=0; \
	start=$$(date +%s); \
	$(MAKE) --no-print-directory lef extract || status=1; \
	echo "stage layout, abstracts and extraction: $$(( $$(date +%s) - start )) s"; \
	if [ $$status = 0 ]; then \
	  start=$$(date +%s); \
	  $(MAKE) --no-print-directory characterisation || status=1; \
	  echo "stage characterisation: $$(( $$(date +%s) - start )) s"; \
	fi; \
	if [ $$status = 0 ]; then \
	  start=$$(date +%s); \
	  $(MAKE) --no-print-directory platform && ( $(RUN_BLOCK) ) || status=1; \
	  echo "stage block: $$(( $$(date +%s) - start )) s"; \
	fi; \
	if [ $$status = 0 ]; then \
	  start=$$(date +%s); \
	  $(PYTHON) -m avstore.study run --grid ci || status=1; \
	  echo "stage study: $$(( $$(date +%s) - start )) s"; \
	fi; \
	if [ $$status = 0 ]; then \
	  start=$$(date +%s); \
	  signoff run $(CONFIG) || status=1; \
	  echo "stage signoff: $$(( $$(date +%s) - start )) s"; \
	fi; \
	start=$$(date +%s); \
	$(PYTHON) -m pytest -q tests || status=1; \
	echo "stage pytest: $$(( $$(date +%s) - start )) s"; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

clean:
	rm -rf build
