# nRERL block: netlist -> ORFS (ihp-sg13g2) -> checks -> kit DRC and LVS -> STA.
#   make -f block/Makefile NRERL_WORK=<run dir> [NRERL_CDL=..] [NRERL_SIGNOFF=..] all
# Every step appends "<step> <seconds>" to <signoff dir>/times.txt; ORFS's own
# per-stage times land in $(NRERL_WORK)/orfs_times.txt. `all` fails when a
# check, the DRC count, LVS or the STA arc says no; the result files stay.
SHELL       := /bin/bash
.SHELLFLAGS := -eo pipefail -c
.DELETE_ON_ERROR:
BLOCK_DIR   := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
ifeq ($(NRERL_WORK),)
  $(error set NRERL_WORK=<run dir>)
endif
export WORK_HOME := $(abspath $(NRERL_WORK))
TEMPLATE    := $(abspath $(BLOCK_DIR)/../template/sg13g2_nrerl.yaml)
# the project's venv: template_mk.py, signoff.py and sta_arc.py import nrerl
NRERL_PYTHON ?= $(abspath $(BLOCK_DIR)/../.venv/bin/python)
# config.mk includes it; make builds it first and restarts
$(WORK_HOME)/template.mk: $(TEMPLATE) $(BLOCK_DIR)/template_mk.py
	$(NRERL_PYTHON) $(BLOCK_DIR)/template_mk.py $@
include $(BLOCK_DIR)/config.mk
FLOW_HOME   ?= /opt/orfs/flow
PDK_ROOT    ?= /opt/pdk
OPENROAD    ?= openroad
KLAYOUT     ?= klayout
export KIT_CDL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl
# the kit's typical Liberty, as the flow read it (platform TYP_LIB_FILES)
KIT_LIB     := $(FLOW_HOME)/platforms/$(PLATFORM)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
# template.mk: NRERL_CELL, the views' sources, FLOW_PIN_DATATYPE, KIT_PIN_DATATYPE,
# LVS_RUN_MODE, NUM_CORES, NRERL_PHASE_*, NRERL_STA_ARC (instance, from pin,
# to pin), NRERL_STA_REL_TOL

RESULTS   := $(WORK_HOME)/results/$(PLATFORM)/$(DESIGN_NICKNAME)/base
NRERL_SIGNOFF ?= $(WORK_HOME)/signoff
SIGNOFF   := $(abspath $(NRERL_SIGNOFF))
FINAL_ODB := $(RESULTS)/6_final.odb
FINAL_GDS := $(RESULTS)/6_final.gds
FINAL_SPEF := $(RESULTS)/6_final.spef
TIMES     := $(SIGNOFF)/times.txt
# ORFS runs in FLOW_HOME: hand it absolute paths
ORFS      := $(MAKE) --no-print-directory -C $(FLOW_HOME) DESIGN_CONFIG=$(BLOCK_DIR)/config.mk \
             WORK_HOME=$(WORK_HOME)
# run a step and log its wall time
timed = mkdir -p $(SIGNOFF); t0=$$(date +%s.%N); $(2); t1=$$(date +%s.%N); \
        awk -v a=$$t0 -v b=$$t1 'BEGIN { printf "$(1) %.1f\n", b - a }' >> $(TIMES)

.PHONY: all flow checks drc lvs sta summary clean
all: summary

# the views, copied once per run dir (no prerequisite: a later rebuild of a
# source does not reach this run; `clean` or a new run dir takes fresh ones)
$(NRERL_LEF): ; mkdir -p $(@D) && cp -p $(NRERL_LEF_SRC) $@
$(NRERL_LIB): ; mkdir -p $(@D) && cp -p $(NRERL_LIB_SRC) $@
ifneq ($(NRERL_LIB_SLOW),)
$(NRERL_LIB_SLOW): ; mkdir -p $(@D) && cp -p $(NRERL_LIB_SLOW_SRC) $@
endif
ifneq ($(NRERL_LIB_FAST),)
$(NRERL_LIB_FAST): ; mkdir -p $(@D) && cp -p $(NRERL_LIB_FAST_SRC) $@
endif
$(NRERL_GDS): ; mkdir -p $(@D) && cp -p $(NRERL_GDS_SRC) $@

$(NRERL_NETLIST): $(BLOCK_DIR)/netlist.tcl $(BLOCK_DIR)/config.mk $(WORK_HOME)/template.mk
	mkdir -p $(WORK_HOME)
	$(call timed,netlist,tclsh $(BLOCK_DIR)/netlist.tcl $@)

# the flow writes odb, SPEF and GDS together; the GDS stands for all three
flow: $(FINAL_GDS)
$(FINAL_GDS): $(NRERL_NETLIST) $(NRERL_LEF) $(NRERL_LIB) $(NRERL_LIB_SLOW) $(NRERL_LIB_FAST) $(NRERL_GDS) \
              $(BLOCK_DIR)/config.mk \
              $(BLOCK_DIR)/place_nrerl.tcl $(BLOCK_DIR)/dont_touch.tcl $(BLOCK_DIR)/make_tracks.tcl
	$(call timed,orfs,$(ORFS) finish > $(WORK_HOME)/orfs.log 2>&1 \
	  || { tail -20 $(WORK_HOME)/orfs.log; exit 1; })
	$(ORFS) elapsed 2>/dev/null | grep -v "^make" > $(WORK_HOME)/orfs_times.txt

# checks: the Tcl exits non-zero on a violation; its summary line is the result
$(SIGNOFF)/place_check.txt: $(FINAL_GDS) $(BLOCK_DIR)/check_place.tcl
	mkdir -p $(SIGNOFF)
	$(call timed,check_place,ODB=$(FINAL_ODB) \
	  $(OPENROAD) -no_init -exit $(BLOCK_DIR)/check_place.tcl > $@.log 2>&1 || true)
	grep "^NRERL_\|^u_\|^VIOLATION" $@.log > $@ || true

$(SIGNOFF)/net_check.txt: $(FINAL_GDS) $(BLOCK_DIR)/check_nets.tcl
	mkdir -p $(SIGNOFF)
	$(call timed,check_nets,ODB=$(FINAL_ODB) \
	  $(OPENROAD) -no_init -exit $(BLOCK_DIR)/check_nets.tcl > $@.log 2>&1 || true)
	grep "^NRERL_NET_CHECK\|^VIOLATION" $@.log > $@ || true

checks: $(SIGNOFF)/place_check.txt $(SIGNOFF)/net_check.txt

# the flow's GDS has its pins on FLOW_PIN_DATATYPE; the kit reads KIT_PIN_DATATYPE
$(SIGNOFF)/$(DESIGN_NAME).gds: $(FINAL_GDS) $(BLOCK_DIR)/gds_pins.py
	mkdir -p $(SIGNOFF)
	$(call timed,gds_pins,$(KLAYOUT) -zz -r $(BLOCK_DIR)/gds_pins.py -rd in_gds=$< -rd out_gds=$@ \
	  -rd flow_dt=$(FLOW_PIN_DATATYPE) -rd kit_dt=$(KIT_PIN_DATATYPE) > $@.log 2>&1)

# kit DRC, main and extra rules, no density (nrerl.checks.run_drc: items
# counted from the .lyrdb; a crashed or partial run is an error, not a count)
$(SIGNOFF)/drc_count.txt: $(SIGNOFF)/$(DESIGN_NAME).gds $(BLOCK_DIR)/signoff.py
	$(call timed,drc,$(NRERL_PYTHON) $(BLOCK_DIR)/signoff.py drc $< $(DESIGN_NAME) \
	  $(SIGNOFF)/drc $(NUM_CORES) $@)
drc: $(SIGNOFF)/drc_count.txt

# the routed netlist, fill cells included, with the kit's and our CDL as masters
$(SIGNOFF)/$(DESIGN_NAME).cdl: $(FINAL_GDS) $(NRERL_CDL) $(BLOCK_DIR)/write_cdl.tcl
	mkdir -p $(SIGNOFF)
	$(call timed,cdl,ODB=$(FINAL_ODB) CDL_OUT=$@ $(OPENROAD) -no_init -exit \
	  $(BLOCK_DIR)/write_cdl.tcl > $@.log 2>&1)

# kit LVS (nrerl.checks.run_lvs: the log's verdict, the .lvsdb must agree)
$(SIGNOFF)/lvs_result.txt: $(SIGNOFF)/$(DESIGN_NAME).gds $(SIGNOFF)/$(DESIGN_NAME).cdl $(BLOCK_DIR)/signoff.py
	$(call timed,lvs,$(NRERL_PYTHON) $(BLOCK_DIR)/signoff.py lvs $< $(SIGNOFF)/$(DESIGN_NAME).cdl \
	  $(DESIGN_NAME) $(SIGNOFF)/lvs $(LVS_RUN_MODE) $@)
lvs: $(SIGNOFF)/lvs_result.txt

# STA with our Liberty: one arc of one stage against our table
$(SIGNOFF)/sta_arc.txt: $(FINAL_GDS) $(NRERL_LIB) $(BLOCK_DIR)/sta_arc.tcl $(BLOCK_DIR)/sta_arc.py
	mkdir -p $(SIGNOFF)
	$(call timed,sta,ODB=$(FINAL_ODB) SPEF=$(FINAL_SPEF) LIBS="$(KIT_LIB) $(NRERL_LIB)" \
	  STA_ARC="$(NRERL_STA_ARC)" $(OPENROAD) -no_init -exit $(BLOCK_DIR)/sta_arc.tcl > $(SIGNOFF)/sta.log 2>&1)
	$(NRERL_PYTHON) $(BLOCK_DIR)/sta_arc.py $(SIGNOFF)/sta.log $(NRERL_LIB) $(NRERL_PHASE_SLEW_NS) \
	  $(NRERL_STA_REL_TOL) $@ > /dev/null
sta: $(SIGNOFF)/sta_arc.txt

summary: checks drc lvs sta
	@echo "== $(DESIGN_NAME) in $(WORK_HOME)"
	@cat $(SIGNOFF)/place_check.txt $(SIGNOFF)/net_check.txt
	@echo "DRC items: $$(tail -1 $(SIGNOFF)/drc_count.txt)"; cat $(SIGNOFF)/lvs_result.txt
	@cat $(SIGNOFF)/sta_arc.txt
	@cat $(TIMES)
	@grep -q "^NRERL_PLACE_CHECK .* violations=0$$" $(SIGNOFF)/place_check.txt
	@grep -q "^NRERL_NET_CHECK .* violations=0$$" $(SIGNOFF)/net_check.txt
	@test "$$(tail -1 $(SIGNOFF)/drc_count.txt)" = "total 0"
	@grep -qx "LVS match" $(SIGNOFF)/lvs_result.txt
	@grep -qx "STA arc match" $(SIGNOFF)/sta_arc.txt

clean:
	rm -rf $(WORK_HOME)/logs $(WORK_HOME)/objects $(WORK_HOME)/reports $(WORK_HOME)/results \
	  $(WORK_HOME)/src $(SIGNOFF) $(TIMES) $(WORK_HOME)/orfs* $(WORK_HOME)/template.mk
