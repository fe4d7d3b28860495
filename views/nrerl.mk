# nRERL cells in an OpenROAD-flow-scripts design on ihp-sg13g2.
#
# In the design's config.mk, after PLATFORM and DESIGN_NAME:
#   export NRERL_PHASE_NETS = phi[0] phi[1] phi[2] phi[3] phi[4] phi[5]
#   include <this repo>/views/nrerl.mk
# NRERL_PHASE_NETS names the six phase ports in phase order (a stage at
# phase i has PHI_FI, PHI_FL, PHI_BL, PHI_BI on phases i .. i+3). The
# library is built first (`make library`: views/ and build/cells/).
#
# What it sets, and why:
# - LEF, GDS, and Liberty per PVT point (the platform reads
#   ADDITIONAL_TYP/SLOW/FAST_LIBS, not ADDITIONAL_LIBS; a point the library
#   does not claim gets none);
# - ADDITIONAL_SITES: rows of our double-height site on every even kit row;
# - CDL_FILE: the kit's CDL and ours, for write_cdl and LVS;
# - four hooks (views/flow/):
#     POST_SYNTH_TCL      every net on our pins dont_touch: no buffer,
#                         resize or clock tree lands on a phase or a chain net
#     POST_FLOORPLAN_TCL  the phase ports on Metal4 at the bottom die edge,
#                         under their spines left of the core
#     POST_PDN_TCL        our rows cut where a power-grid shape on a layer
#                         our cells use comes in reach (the via stacks of
#                         the VDD stripes): the placer cannot put a cell there
#     PRE_GLOBAL_ROUTE_TCL  the phase lines: Metal3 on the template's six
#                         tracks across every double row that holds our
#                         cells, a Via2 on each stage's phase bar, a Metal4
#                         spine per phase to its port; the phase nets become
#                         special nets, so the router leaves them alone
# A design that sets one of these hooks itself sources ours from its own
# (make stops and says which).
# The flow's SDC leaves the phases out; views/nrerl_signoff.sdc makes them
# clocks for sign-off STA.

NRERL_HOME  := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
NRERL_VIEWS := $(NRERL_HOME)/views
include $(NRERL_VIEWS)/nrerl_config.mk

ifeq ($(words $(NRERL_PHASE_NETS)),0)
  $(error nrerl.mk: set NRERL_PHASE_NETS to the $(NRERL_PHASE_COUNT) phase ports in phase order before the include)
endif
ifneq ($(words $(NRERL_PHASE_NETS)),$(NRERL_PHASE_COUNT))
  $(error nrerl.mk: NRERL_PHASE_NETS names $(words $(NRERL_PHASE_NETS)) nets, not $(NRERL_PHASE_COUNT))
endif

export NRERL_CELLS NRERL_SITE NRERL_PHASE_NETS NRERL_PHASE_COUNT NRERL_PHASE_LAYER \
       NRERL_PHASE_TRACKS_UM NRERL_PHASE_LINE_UM NRERL_PHASE_DROP_VIA NRERL_SPINE_LAYER \
       NRERL_SPINE_UM NRERL_SPINE_VIA NRERL_SPINE_GAP_UM NRERL_PHASE_PIN_UM \
       NRERL_PIN_OFFSETS

# views of every cell; the include may be read twice (a wrapper make that
# exports to ORFS), so each list is set, not appended twice
NRERL_LEFS  := $(foreach c,$(NRERL_CELLS),$(NRERL_VIEWS)/$(c).lef)
NRERL_GDS   ?= $(foreach c,$(NRERL_CELLS),$(NRERL_HOME)/build/cells/$(c).gds)
NRERL_CDLS  := $(foreach c,$(NRERL_CELLS),$(NRERL_VIEWS)/$(c).cdl)
nrerl_add    = $(filter-out $(2),$(1)) $(2)
export ADDITIONAL_LEFS := $(call nrerl_add,$(ADDITIONAL_LEFS),$(NRERL_LEFS))
export ADDITIONAL_GDS  := $(call nrerl_add,$(ADDITIONAL_GDS),$(NRERL_GDS))
export ADDITIONAL_TYP_LIBS := $(call nrerl_add,$(ADDITIONAL_TYP_LIBS),$(addprefix $(NRERL_VIEWS)/,$(NRERL_TYP_LIB)))
export ADDITIONAL_SLOW_LIBS := $(call nrerl_add,$(ADDITIONAL_SLOW_LIBS),$(addprefix $(NRERL_VIEWS)/,$(NRERL_SLOW_LIB)))
export ADDITIONAL_FAST_LIBS := $(call nrerl_add,$(ADDITIONAL_FAST_LIBS),$(addprefix $(NRERL_VIEWS)/,$(NRERL_FAST_LIB)))
export ADDITIONAL_SITES := $(call nrerl_add,$(ADDITIONAL_SITES),$(NRERL_SITE))
# the platform's own CDL_FILE is set after this file is read: name it here
export CDL_FILE = $(PLATFORM_DIR)/cdl/sg13g2_stdcell.cdl $(NRERL_CDLS)
export NRERL_CDLS

# hooks: ours, unless the design set its own (then it sources ours)
define nrerl_hook
ifeq ($$(origin $(1)),undefined)
  export $(1) = $(NRERL_VIEWS)/flow/$(2)
else ifneq ($$($(1)),$(NRERL_VIEWS)/flow/$(2))
  $$(error nrerl.mk: $(1) is set to $$($(1)); source $(NRERL_VIEWS)/flow/$(2) from it)
endif
endef
$(eval $(call nrerl_hook,POST_SYNTH_TCL,dont_touch.tcl))
$(eval $(call nrerl_hook,POST_FLOORPLAN_TCL,phase_ports.tcl))
$(eval $(call nrerl_hook,POST_PDN_TCL,cut_rows.tcl))
$(eval $(call nrerl_hook,PRE_GLOBAL_ROUTE_TCL,phase_lines.tcl))
