# The test block (tests/cases/block/, a user's design with views/nrerl.mk):
# netlist -> ORFS (ihp-sg13g2, placed by the flow) -> checks -> kit DRC and
# LVS -> sign-off STA (timing and power) at every claimed PVT point.
#   make -f block/Makefile NRERL_WORK=<run dir> NRERL_RUN=<run> all
# <run> names a block run of the template (block.runs, block.stripe_run).
# Other VAR=value words reach ORFS (a test's PRE_DETAIL_PLACE_TCL).
# Every step appends "<step> <seconds>" to <signoff dir>/times.txt. `all`
# fails when a check, the DRC count, LVS or STA says no; the result files stay.
SHELL       := /bin/bash
.SHELLFLAGS := -eo pipefail -c
.DELETE_ON_ERROR:
BLOCK_DIR   := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
REPO        := $(abspath $(BLOCK_DIR)/..)
CASE_DIR    := $(REPO)/tests/cases/block
ifeq ($(NRERL_WORK),)
  $(error set NRERL_WORK=<run dir>)
endif
ifeq ($(NRERL_RUN),)
  $(error set NRERL_RUN=<run> (a name of block.runs or block.stripe_run))
endif
export WORK_HOME := $(abspath $(NRERL_WORK))
DESIGN_CONFIG := $(CASE_DIR)/config.mk
TEMPLATE    := $(REPO)/template/sg13g2_nrerl.yaml
# the project's venv: template_mk.py, signoff.py and sta_arc.py import nrerl
NRERL_PYTHON ?= $(REPO)/.venv/bin/python
FLOW_HOME   ?= /opt/orfs/flow
OPENROAD    ?= openroad
KLAYOUT     ?= klayout
ORFS        := $(MAKE) --no-print-directory -C $(FLOW_HOME) DESIGN_CONFIG=$(DESIGN_CONFIG) WORK_HOME=$(WORK_HOME)

# the run's numbers (make restarts once it is made)
$(WORK_HOME)/template.mk: $(TEMPLATE) $(BLOCK_DIR)/template_mk.py
	$(NRERL_PYTHON) $(BLOCK_DIR)/template_mk.py $@ $(NRERL_RUN)
include $(WORK_HOME)/template.mk
# what the flow itself reads (the design config with views/nrerl.mk), as ORFS
# evaluates it: the sign-off steps use the same files
FLOW_VARS := DESIGN_NAME PLATFORM CDL_FILE TYP_LIB_FILES SLOW_LIB_FILES FAST_LIB_FILES RCX_RULES \
             NRERL_PHASE_NETS NRERL_CELLS NRERL_SITE
$(WORK_HOME)/flow_vars.mk: $(WORK_HOME)/template.mk $(DESIGN_CONFIG) $(REPO)/views/nrerl.mk \
                           $(REPO)/views/nrerl_config.mk
	$(ORFS) $(addprefix print-,$(FLOW_VARS)) | sed -n 's/^\([A-Z_]*\): \(.*\)$$/FLOW_\1 := \2/p' > $@
	test "$$(wc -l < $@)" = "$(words $(FLOW_VARS))"
include $(WORK_HOME)/flow_vars.mk

TOP       := $(FLOW_DESIGN_NAME)
RESULTS   := $(WORK_HOME)/results/$(FLOW_PLATFORM)/$(TOP)/base
SIGNOFF   := $(WORK_HOME)/signoff
FINAL     := $(RESULTS)/6_final
TIMES     := $(SIGNOFF)/times.txt
timed = mkdir -p $(SIGNOFF); t0=$$(date +%s.%N); $(2); t1=$$(date +%s.%N); \
        awk -v a=$$t0 -v b=$$t1 'BEGIN { printf "$(1) %.1f\n", b - a }' >> $(TIMES)
# environment of the OpenROAD checks and STA
CHECK_ENV := ODB=$(FINAL).odb NRERL_CELLS="$(FLOW_NRERL_CELLS)" NRERL_PHASE_NETS="$(FLOW_NRERL_PHASE_NETS)" \
             NRERL_SITE=$(FLOW_NRERL_SITE)

.PHONY: all flow checks drc lvs sta summary clean
all: summary

$(WORK_HOME)/src/$(TOP).v: $(BLOCK_DIR)/netlist.tcl $(WORK_HOME)/template.mk
	$(call timed,netlist,tclsh $(BLOCK_DIR)/netlist.tcl $@ $(TOP))

# the flow writes odb, SPEF, SDC, Verilog and GDS together; the GDS stands for all
flow: $(FINAL).gds
$(FINAL).gds: $(WORK_HOME)/src/$(TOP).v $(WORK_HOME)/flow_vars.mk $(CASE_DIR)/counter.v \
              $(CASE_DIR)/constraint.sdc $(wildcard $(REPO)/views/flow/*.tcl)
	$(call timed,orfs,$(ORFS) finish > $(WORK_HOME)/orfs.log 2>&1 \
	  || { tail -20 $(WORK_HOME)/orfs.log; exit 1; })

# checks: the Tcl exits non-zero on a violation; its summary line is the result
$(SIGNOFF)/place_check.txt: $(FINAL).gds $(BLOCK_DIR)/check_place.tcl
	$(call timed,check_place,$(CHECK_ENV) \
	  $(OPENROAD) -no_init -exit $(BLOCK_DIR)/check_place.tcl > $@.log 2>&1 || true)
	grep "^NRERL_\|^VIOLATION\|^u_" $@.log > $@ || true

$(SIGNOFF)/net_check.txt: $(FINAL).gds $(BLOCK_DIR)/check_nets.tcl
	$(call timed,check_nets,$(CHECK_ENV) $(OPENROAD) -no_init -exit $(BLOCK_DIR)/check_nets.tcl > $@.log 2>&1 || true)
	grep "^NRERL_\|^VIOLATION" $@.log > $@ || true

# the same check on the flow's own placement (ORFS 3_place, before the
# phase-line hook locks our cells): what global and detailed placement did
$(SIGNOFF)/place_check_dp.txt: $(FINAL).gds $(BLOCK_DIR)/check_place.tcl
	$(call timed,check_place_dp,$(CHECK_ENV) ODB=$(RESULTS)/3_place.odb \
	  $(OPENROAD) -no_init -exit $(BLOCK_DIR)/check_place.tcl > $@.log 2>&1 || true)
	grep "^NRERL_\|^VIOLATION\|^u_" $@.log > $@ || true

checks: $(SIGNOFF)/place_check.txt $(SIGNOFF)/place_check_dp.txt $(SIGNOFF)/net_check.txt

# the flow's GDS has its pins on FLOW_PIN_DATATYPE; the kit reads KIT_PIN_DATATYPE
$(SIGNOFF)/$(TOP).gds: $(FINAL).gds $(BLOCK_DIR)/gds_pins.py
	$(call timed,gds_pins,$(KLAYOUT) -zz -r $(BLOCK_DIR)/gds_pins.py -rd in_gds=$< -rd out_gds=$@ \
	  -rd flow_dt=$(FLOW_PIN_DATATYPE) -rd kit_dt=$(KIT_PIN_DATATYPE) > $@.log 2>&1)

# kit DRC, main and extra rules, no density (items counted from the .lyrdb)
$(SIGNOFF)/drc_count.txt: $(SIGNOFF)/$(TOP).gds $(BLOCK_DIR)/signoff.py
	$(call timed,drc,$(NRERL_PYTHON) $(BLOCK_DIR)/signoff.py drc $< $(TOP) $(SIGNOFF)/drc $(NUM_CORES) $@)
drc: $(SIGNOFF)/drc_count.txt

# the routed netlist, fill cells included, with the CDL masters of the
# flow's CDL_FILE (the kit's and ours) appended
$(SIGNOFF)/$(TOP).cdl: $(FINAL).gds $(BLOCK_DIR)/write_cdl.tcl
	$(call timed,cdl,ODB=$(FINAL).odb CDL_OUT=$@ CDL_FILES="$(FLOW_CDL_FILE)" \
	  $(OPENROAD) -no_init -exit $(BLOCK_DIR)/write_cdl.tcl > $@.log 2>&1)

# kit LVS (the log's verdict; the .lvsdb must agree)
$(SIGNOFF)/lvs_result.txt: $(SIGNOFF)/$(TOP).gds $(SIGNOFF)/$(TOP).cdl $(BLOCK_DIR)/signoff.py
	$(call timed,lvs,$(NRERL_PYTHON) $(BLOCK_DIR)/signoff.py lvs $< $(SIGNOFF)/$(TOP).cdl \
	  $(TOP) $(SIGNOFF)/lvs $(LVS_RUN_MODE) $@)
lvs: $(SIGNOFF)/lvs_result.txt

# the chain's activity for report_power: Icarus on the routed netlist with
# the kit's models and ours (tests/cases/block/block_tb.v)
KIT_VERILOG := $(FLOW_HOME)/platforms/$(FLOW_PLATFORM)/verilog/sg13g2_stdcell.v
TB_PARAMS := PHASES=$(NRERL_PHASES) PERIOD_NS=$(NRERL_PHASE_PERIOD_NS) STEP_NS=$(NRERL_T_NS) \
             RISE50_NS=$(word 1,$(NRERL_PHASE_EDGES_NS)) FALL50_NS=$(word 2,$(NRERL_PHASE_EDGES_NS)) \
             CLK_NS=$(NRERL_CLOCK_PERIOD_NS) MODULUS=$(NRERL_COUNTER_MODULUS) NBITS=$(NRERL_NBITS) \
             BITS=$(NRERL_BITS) WARMUP=$(NRERL_WARMUP) CYCLES=$(NRERL_NBITS)
$(SIGNOFF)/block.vcd: $(FINAL).gds $(CASE_DIR)/block_tb.v
	$(call timed,vcd,cd $(SIGNOFF) && iverilog -g2012 -o block.vvp $(addprefix -Pblock_tb.,$(TB_PARAMS)) \
	  $(CASE_DIR)/block_tb.v $(FINAL).v $(KIT_VERILOG) $(foreach c,$(FLOW_NRERL_CELLS),$(REPO)/views/$(c).v) \
	  > block_vcd.log 2>&1 && vvp -n block.vvp >> block_vcd.log 2>&1)

# sign-off STA at each claimed PVT point: the flow's libraries of that point,
# its SPEF, the flow's SDC, the library's sign-off SDC (phases as clocks) and
# the block's (chain ports); stage-to-stage slacks, the applied constraints,
# one arc against our table, the constraints against the template (spec.py)
STA_SDCS := $(FINAL).sdc $(REPO)/views/nrerl_signoff.sdc $(CASE_DIR)/signoff.sdc
define sta_rule
$(SIGNOFF)/sta_$(1).log: $(FINAL).gds $(BLOCK_DIR)/sta.tcl $(STA_SDCS) $(SIGNOFF)/block.vcd
	$$(call timed,sta_$(1),$(CHECK_ENV) SPEF=$(FINAL).spef CORNER=$(1) VCD=$(SIGNOFF)/block.vcd VCD_SCOPE=block_tb/dut \
	  VCD_END_NS=$(NRERL_VCD_END_NS) \
	  LIBS="$$(FLOW_$(shell echo $(1) | tr a-z A-Z)_LIB_FILES)" SDCS="$(STA_SDCS)" \
	  STA_ARC="$(NRERL_STA_ARC)" SDC_OUT=$(SIGNOFF)/signoff_$(1).sdc \
	  $(OPENROAD) -no_init -exit $(BLOCK_DIR)/sta.tcl > $$@.tmp 2>&1 && mv $$@.tmp $$@)
$(SIGNOFF)/sta_arc_$(1).txt: $(SIGNOFF)/sta_$(1).log $(BLOCK_DIR)/sta_arc.py
	$(NRERL_PYTHON) $(BLOCK_DIR)/sta_arc.py $$< \
	  "$$(filter $(REPO)/views/%,$$(FLOW_$(shell echo $(1) | tr a-z A-Z)_LIB_FILES))" \
	  $(NRERL_PHASE_SLEW_NS) $(NRERL_STA_REL_TOL) $$@ > /dev/null
$(SIGNOFF)/sta_pairs_$(1).txt: $(SIGNOFF)/sta_$(1).log $(BLOCK_DIR)/sta_pairs.py $(TEMPLATE)
	$(NRERL_PYTHON) $(BLOCK_DIR)/sta_pairs.py $$< $(1) $(NRERL_STAGES) $$@
$(SIGNOFF)/spec_$(1).txt: $(SIGNOFF)/sta_$(1).log $(BLOCK_DIR)/spec.py $(WORK_HOME)/flow_vars.mk
	$(NRERL_PYTHON) $(BLOCK_DIR)/spec.py $(SIGNOFF)/signoff_$(1).sdc $$< \
	  $(WORK_HOME)/logs/$(FLOW_PLATFORM)/$(TOP)/base/6_report.log $(1) $(WORK_HOME)/flow_vars.mk $$@
endef
$(foreach p,$(NRERL_SIGNOFF_PVTS),$(eval $(call sta_rule,$(p))))
sta: $(foreach p,$(NRERL_SIGNOFF_PVTS),$(SIGNOFF)/sta_$(p).log $(SIGNOFF)/sta_pairs_$(p).txt \
       $(SIGNOFF)/sta_arc_$(p).txt $(SIGNOFF)/spec_$(p).txt)

summary: checks drc lvs sta
	@echo "== $(TOP) run $(NRERL_RUN) in $(WORK_HOME)"
	@cat $(SIGNOFF)/place_check.txt $(SIGNOFF)/net_check.txt
	@echo "DRC items: $$(tail -1 $(SIGNOFF)/drc_count.txt)"; head -1 $(SIGNOFF)/lvs_result.txt
	@cat $(foreach p,$(NRERL_SIGNOFF_PVTS),$(SIGNOFF)/sta_pairs_$(p).txt $(SIGNOFF)/sta_arc_$(p).txt \
	  $(SIGNOFF)/spec_$(p).txt)
	@grep -h "^NRERL_STA_SUMMARY" $(foreach p,$(NRERL_SIGNOFF_PVTS),$(SIGNOFF)/sta_$(p).log)
	@cat $(TIMES)
	@# every stage checked: a count of 0 (nothing read) fails
	@grep -qx "NRERL_PLACE_CHECK insts=$(NRERL_STAGES) violations=0" $(SIGNOFF)/place_check.txt
	@grep -qx "NRERL_PLACE_CHECK insts=$(NRERL_STAGES) violations=0" $(SIGNOFF)/place_check_dp.txt
	@grep -qx "NRERL_NET_CHECK nets=$$(( $(NRERL_PHASES) + 2 * ($(NRERL_STAGES) + 1) )) phases=$(NRERL_PHASES)\
	 violations=0" $(SIGNOFF)/net_check.txt
	@test "$$(tail -1 $(SIGNOFF)/drc_count.txt)" = "total 0"
	@grep -qx "LVS match" $(SIGNOFF)/lvs_result.txt
	@for p in $(NRERL_SIGNOFF_PVTS); do grep -qx "STA arc match" $(SIGNOFF)/sta_arc_$$p.txt; \
	  grep -qx "SPEC match" $(SIGNOFF)/spec_$$p.txt; grep -qx "STA met" $(SIGNOFF)/sta_pairs_$$p.txt; done

clean:
	rm -rf $(WORK_HOME)/logs $(WORK_HOME)/objects $(WORK_HOME)/reports $(WORK_HOME)/results \
	  $(WORK_HOME)/src $(SIGNOFF) $(WORK_HOME)/orfs* $(WORK_HOME)/template.mk $(WORK_HOME)/flow_vars.mk
