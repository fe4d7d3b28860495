# The test block as a user writes it: an ORFS design config on ihp-sg13g2
# that includes the library (views/nrerl.mk) and nothing else of ours.
# block/Makefile runs it: make -C $FLOW_HOME DESIGN_CONFIG=<this> WORK_HOME=<run>
# with <run>/template.mk (block/template_mk.py: the template's numbers for
# the run) and <run>/src/nrerl_block.v (block/netlist.tcl) made first.
export PLATFORM        = ihp-sg13g2
export DESIGN_NAME     = nrerl_block
export DESIGN_NICKNAME = nrerl_block

CASE_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
include $(WORK_HOME)/template.mk

export VERILOG_FILES = $(WORK_HOME)/src/$(DESIGN_NAME).v $(CASE_DIR)/counter.v
export SDC_FILE      = $(CASE_DIR)/constraint.sdc
# DIE_AREA, CORE_AREA, PLACE_DENSITY: template.mk
# buft_x1 has a Liberty at the slow point only: the flow times there
export LIB_FILES     = $($(NRERL_FLOW_LIBS))

export NRERL_PHASE_NETS = phi[0] phi[1] phi[2] phi[3] phi[4] phi[5]
include $(CASE_DIR)/../../../views/nrerl.mk
