# ORFS design config of the nRERL test block (platform ihp-sg13g2).
# Use: make -C $FLOW_HOME DESIGN_CONFIG=<repo>/block/config.mk WORK_HOME=<run dir> ...
# block/Makefile drives it (netlist, flow, sign-off); numbers come from the
# template through template.mk, none is written here.

export PLATFORM         = ihp-sg13g2
export DESIGN_NAME      = nrerl_block
export DESIGN_NICKNAME  = nrerl_block

BLOCK_DIR  := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
REPO_ROOT  := $(abspath $(BLOCK_DIR)/..)

# ---- the template's numbers (site, grid, phases, block: section), written
# by block/template_mk.py into the run dir; block/Makefile makes it first
include $(WORK_HOME)/template.mk

# ---- our cell's views. Sources (template.mk: NRERL_LEF_SRC, NRERL_LIB_SRC,
# NRERL_GDS_SRC, NRERL_CDL) can be overridden on the make command line, e.g.
# NRERL_CDL=<broken.cdl>. The flow and STA read copies of LEF, Liberty and GDS
# taken once into the run dir (block/Makefile), so a rebuild of the views
# during a run cannot mix versions.
export NRERL_VIEWS      = $(WORK_HOME)/views
export NRERL_LEF        = $(NRERL_VIEWS)/$(notdir $(NRERL_LEF_SRC))
export NRERL_LIB        = $(NRERL_VIEWS)/$(notdir $(NRERL_LIB_SRC))
export NRERL_LIB_SLOW   = $(if $(NRERL_LIB_SLOW_SRC),$(NRERL_VIEWS)/$(notdir $(NRERL_LIB_SLOW_SRC)))
export NRERL_LIB_FAST   = $(if $(NRERL_LIB_FAST_SRC),$(NRERL_VIEWS)/$(notdir $(NRERL_LIB_FAST_SRC)))
export NRERL_GDS        = $(NRERL_VIEWS)/$(notdir $(NRERL_GDS_SRC))

# '=' not '+=': block/Makefile includes this file and exports to ORFS, which
# includes it again; '=' keeps one copy of each view.
export ADDITIONAL_LEFS      = $(NRERL_LEF)
export ADDITIONAL_GDS       = $(NRERL_GDS)
# This ORFS reads Liberty through LIB_FILES = TYP_LIB_FILES (platform config);
# ADDITIONAL_LIBS is not read for ihp-sg13g2, the per-corner lists are. Each
# gets our Liberty of the kit's same PVT point; a point we do not claim gets
# none (GAPS.md), so a CORNERS run there fails to link our cells.
export ADDITIONAL_TYP_LIBS  = $(NRERL_LIB)
export ADDITIONAL_SLOW_LIBS = $(NRERL_LIB_SLOW)
export ADDITIONAL_FAST_LIBS = $(NRERL_LIB_FAST)

# ---- netlist (block/netlist.tcl writes it into the run dir; no synthesis)
export NRERL_NETLIST   ?= $(WORK_HOME)/src/$(DESIGN_NAME).v
export SYNTH_NETLIST_FILES = $(NRERL_NETLIST)
export VERILOG_FILES       = $(NRERL_NETLIST)
export SDC_FILE            = $(BLOCK_DIR)/constraint.sdc

# ---- floorplan: DIE_AREA, CORE_AREA (template block:, on the CoreSite grid)
export MAKE_TRACKS      = $(BLOCK_DIR)/make_tracks.tcl

# ---- our stages: place_nrerl.tcl puts them FIXED right after floorplan,
# before pdn, so pdn keeps its via stacks clear of their Metal2 pins (placed
# by gpl/dpl after pdn, the stacks on the middle rail land beside them: kit
# DRC M2.b); gpl/dpl place the kit cells around them. Where: NRERL_ROW_PAIR,
# NRERL_COL_SITES, NRERL_GAP_SITES (template block:).
export POST_FLOORPLAN_TCL = $(BLOCK_DIR)/place_nrerl.tcl

# ---- keep the adiabatic nets (phases and chain signals) free of buffers;
# buffer_ports, repair_design/timing and CTS all honour the odb flag, so the
# kit ports are still buffered as usual
export POST_SYNTH_TCL   = $(BLOCK_DIR)/dont_touch.tcl

# fill cells only, no decaps: decap cells beside ours break M1.b
export FILL_CELLS       = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
