# ling_test_block: every ling cell in an R0 row and in an MX row between kit cells.
# flow/chain_block.py writes the netlist, the placement list and the floorplan into WORK_HOME first.

export DESIGN_NAME = ling_test_block
export PLATFORM = ihp-sg13g2

FLOW_FOLDER := $(abspath $(dir $(DESIGN_CONFIG)))
LING_ROOT := $(abspath $(FLOW_FOLDER)/..)
include $(WORK_HOME)/chain_block.mk

# netlist as written, no Yosys
export SYNTH_NETLIST_FILES = $(WORK_HOME)/chain_block.v
export SDC_FILE = $(FLOW_FOLDER)/chain_block.sdc

# our views as just built, typical corner
export ADDITIONAL_LEFS = $(foreach cell,$(BLOCK_CELLS),$(LING_ROOT)/build/lef/$(cell).lef)
export ADDITIONAL_TYP_LIBS = $(LING_ROOT)/build/lib/ling_typ_1p20V_25C.lib
export ADDITIONAL_GDS = $(foreach cell,$(BLOCK_CELLS),$(LING_ROOT)/build/gds/$(cell).gds)

# floorplan
export MAKE_TRACKS = $(FLOW_FOLDER)/make_tracks.tcl
export PRE_FLOORPLAN_TCL = $(FLOW_FOLDER)/dont_touch.tcl
export POST_FLOORPLAN_TCL = $(FLOW_FOLDER)/place.tcl
export BLOCK_PLACEMENT = $(WORK_HOME)/placement.tcl

# placement
export PLACE_DENSITY = 0.60
export GPL_TIMING_DRIVEN = 0
export DONT_BUFFER_PORTS = 1

# no timing repair, no antenna diodes, no decap
export SKIP_CTS_REPAIR_TIMING = 1
export SKIP_INCREMENTAL_REPAIR = 1
export SKIP_ANTENNA_REPAIR = 1
export SKIP_ANTENNA_REPAIR_POST_DRT = 1
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# shared machine, repeatable runs
# Stop when WORKERS is missing. The flow would take an empty NUM_CORES as every core of the machine.
ifeq ($(strip $(WORKERS)),)
  $(error WORKERS is not set; run the flow with make block, which passes it)
endif
export NUM_CORES = $(WORKERS)
export OR_SEED = 1
