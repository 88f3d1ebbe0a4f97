# The demonstrator block: parallel 2^7-1 PRBS generator (block/prbs7), 8 stqa_tspc_dff_1.
#   make block-sources  taps.json, rtl/prbs7_par.v and constraint.sdc equal a fresh derivation
#   make views-block-sources  rewrite those three from the derivation (part of `make views`,
#                       which alone writes tracked files; then review and commit)
#   make block-rtl-sim  Icarus, behavioural RTL: period 127 per lane, 8 phases, reference model
#   make block-netlist-sim  Icarus, structural netlist rtl/prbs7_par.v with the cells' models
#   make block-flow     OpenROAD flow (ORFS) -> build/block/results/ihp-sg13g2/prbs7/base/6_final.*
#   make block-sta      OpenSTA on 6_final.v + 6_final.spef, every spec corner (setup/hold >= 0)
#   make block-drc      kit DRC (KLayout, --mp=3) of 6_final.gds, zero items, judged by signoff.drc
#   make block-lvs      kit LVS (KLayout) of 6_final.gds against write_cdl + cell CDLs, by signoff.lvs
#   make block-gl-sim   Icarus on the routed netlist 6_final.v with the cells' Verilog models
#   make block-indep    STA's CLK->Q figures of the worst paths' flip-flops against the independent bench
#   make block-ci       all of the above (what CI calls), then block-report
#   make block-report   build/block/report.md from the steps' result files
#   make block-kitff    scratch comparison: same block with the kit's sg13g2_dfrbpq_1 (build/ only);
#                       its slacks belong to that comparison run, not to the stqa block
#   make test-block     the tests of this area (tests/test_block.py)
PY ?= $(PYTHON_EXE)
BUILD ?= build
BLOCK_CORES ?= 4
BLOCK_DIR := block/prbs7
BLOCK_WORK := $(abspath $(BUILD))/block
BLOCK_RES := $(BLOCK_WORK)/results/ihp-sg13g2/prbs7/base
BLOCK_LOGS := $(BLOCK_WORK)/logs/ihp-sg13g2/prbs7/base
BLOCK_STAMP := $(BLOCK_WORK)/flow.done
BLOCK_TIMES := $(BLOCK_WORK)/times.json
BLOCK_TIMED := $(PY) $(BLOCK_DIR)/scripts/timed.py --times $(BLOCK_TIMES)
BLOCK_CELL_V := views/verilog/stqa_cells.v
# the GDS of every spec cell (the flow's ADDITIONAL_GDS, block/prbs7/config.mk, reads the same list)
BLOCK_CELL_GDS := $(foreach c,$(SPEC_CELLS),$(BUILD)/cells/$(c).gds)
# the flip-flop the block instantiates (block/prbs7/gen_netlist.py) and its extracted netlist
BLOCK_FLOP := stqa_tspc_dff_1
BLOCK_FLOP_NETLIST := $(BUILD)/pex/$(BLOCK_FLOP).spice
# our Liberty of every corner of spec/spec.yaml
BLOCK_CORNERS := $(shell $(PY) $(BLOCK_DIR)/scripts/specvar.py --keys corners)
BLOCK_LIBS := $(foreach c,$(BLOCK_CORNERS),$(shell $(PY) $(BLOCK_DIR)/scripts/specvar.py corners.$(c).liberty))
# the flow is run without the parent make's flags and variables
BLOCK_ORFS = env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL make -f $(FLOW_HOME)/Makefile \
             WORK_HOME=$(BLOCK_WORK) NUM_CORES=$(BLOCK_CORES) PYTHON_EXE=$(PY)
BLOCK_FLOW_DEPS = $(BLOCK_DIR)/config.mk $(BLOCK_DIR)/rtl/prbs7_par.v $(BLOCK_DIR)/constraint.sdc \
                  $(BLOCK_DIR)/scripts/post_cts.tcl views/lef/stqa.lef $(BLOCK_LIBS) $(BLOCK_CELL_GDS)

.PHONY: block-sources views-block-sources block-rtl-sim block-netlist-sim block-flow block-sta block-drc block-lvs \
        block-gl-sim block-indep block-ci block-report block-kitff block-clean test-block

# regenerate the derived sources (then review and commit them); run by `make views`
views-block-sources:
	$(PY) $(BLOCK_DIR)/derive_taps.py
	$(PY) $(BLOCK_DIR)/gen_netlist.py
	$(PY) $(BLOCK_DIR)/scripts/gen_sdc.py

block-sources:
	$(PY) $(BLOCK_DIR)/derive_taps.py --check
	$(PY) $(BLOCK_DIR)/gen_netlist.py --check
	$(PY) $(BLOCK_DIR)/scripts/gen_sdc.py --check

block-rtl-sim:
	$(BLOCK_TIMED) --step rtl_sim -- $(PY) $(BLOCK_DIR)/scripts/sim.py --out $(BLOCK_WORK)/sim_rtl \
	  --dut $(BLOCK_DIR)/rtl/prbs7_par_rtl.v

block-netlist-sim: $(BLOCK_CELL_V)
	$(BLOCK_TIMED) --step netlist_sim -- $(PY) $(BLOCK_DIR)/scripts/sim.py --out $(BLOCK_WORK)/sim_netlist \
	  --dut $(BLOCK_DIR)/rtl/prbs7_par.v --dut $(BLOCK_CELL_V) --kit

block-flow: $(BLOCK_STAMP)

$(BLOCK_STAMP): $(BLOCK_FLOW_DEPS)
	$(SPEC_CELLS_NEED)
	@test -n "$(FLOW_HOME)" || { echo "block.mk: FLOW_HOME is not set" >&2; exit 2; }
	@test -n "$(BLOCK_CORNERS)" -a $(words $(BLOCK_LIBS)) -eq $(words $(BLOCK_CORNERS)) || \
	  { echo "block.mk: Liberty paths not read from spec" >&2; exit 2; }
	rm -f $@
	rm -rf $(BLOCK_WORK)/results/ihp-sg13g2/prbs7/base $(BLOCK_WORK)/logs/ihp-sg13g2/prbs7/base \
	       $(BLOCK_WORK)/reports/ihp-sg13g2/prbs7/base $(BLOCK_WORK)/objects/ihp-sg13g2/prbs7/base
	$(BLOCK_TIMED) --step flow --log $(BLOCK_WORK)/flow.log -- \
	  $(BLOCK_ORFS) DESIGN_CONFIG=$(abspath $(BLOCK_DIR)/config.mk)
	$(PY) $(BLOCK_DIR)/scripts/check_final.py --results $(BLOCK_RES) --logs $(BLOCK_LOGS) \
	  --out $(BLOCK_WORK)/final
	touch $@

block-sta: $(BLOCK_STAMP)
	$(BLOCK_TIMED) --step sta -- $(PY) $(BLOCK_DIR)/scripts/sta_block.py --results $(BLOCK_RES) \
	  --out $(BLOCK_WORK)/sta

block-drc: $(BLOCK_STAMP)
	$(BLOCK_TIMED) --step drc -- $(PY) $(BLOCK_DIR)/scripts/drc_block.py --gds $(BLOCK_RES)/6_final.gds \
	  --out $(BLOCK_WORK)/drc

block-lvs: $(BLOCK_STAMP)
	$(BLOCK_TIMED) --step lvs -- $(PY) $(BLOCK_DIR)/scripts/lvs_block.py --results $(BLOCK_RES) \
	  --out $(BLOCK_WORK)/lvs

block-gl-sim: $(BLOCK_STAMP) $(BLOCK_CELL_V)
	$(BLOCK_TIMED) --step gl_sim -- $(PY) $(BLOCK_DIR)/scripts/sim.py --out $(BLOCK_WORK)/sim_final \
	  --dut $(BLOCK_RES)/6_final.v --dut $(BLOCK_CELL_V) --kit

# the CLK->Q figures STA read for the worst paths' flip-flops against the independent bench
block-indep: block-sta pex
	$(BLOCK_TIMED) --step indep -- $(PY) $(BLOCK_DIR)/scripts/indep_block.py --sta $(BLOCK_WORK)/sta/result.json \
	  --netlist $(BLOCK_FLOP_NETLIST) --out $(BLOCK_WORK)/indep

block-ci: block-sources block-rtl-sim block-netlist-sim block-flow block-sta block-indep block-drc block-lvs block-gl-sim
	$(PY) $(BLOCK_DIR)/scripts/block_report.py --work $(BLOCK_WORK)

block-report:
	$(PY) $(BLOCK_DIR)/scripts/block_report.py --work $(BLOCK_WORK)

# Scratch comparison with the kit's flip-flop (never the product): netlist, flow, STA, sizes
# all under build/block (FLOW_VARIANT kitff).
BLOCK_KITFF := $(BLOCK_WORK)/kitff
block-kitff:
	@test -n "$(FLOW_HOME)" || { echo "block.mk: FLOW_HOME is not set" >&2; exit 2; }
	@echo "block-kitff: a comparison run with the kit's sg13g2_dfrbpq_1 in place of stqa_tspc_dff_1;"
	@echo "block-kitff: any slack it prints (negative included) belongs to this comparison run, not to the stqa block"
	$(PY) $(BLOCK_DIR)/gen_netlist.py --flop kit --out $(BLOCK_KITFF)/prbs7_par.v
	rm -rf $(BLOCK_WORK)/results/ihp-sg13g2/prbs7/kitff $(BLOCK_WORK)/logs/ihp-sg13g2/prbs7/kitff \
	       $(BLOCK_WORK)/reports/ihp-sg13g2/prbs7/kitff $(BLOCK_WORK)/objects/ihp-sg13g2/prbs7/kitff
	$(BLOCK_TIMED) --step kitff_flow --log $(BLOCK_KITFF)/flow.log -- \
	  $(BLOCK_ORFS) DESIGN_CONFIG=$(abspath $(BLOCK_DIR)/config.mk) FLOW_VARIANT=kitff STQA_VIEWS=0 \
	  VERILOG_FILES=$(BLOCK_KITFF)/prbs7_par.v
	$(PY) $(BLOCK_DIR)/scripts/check_final.py --results $(BLOCK_WORK)/results/ihp-sg13g2/prbs7/kitff \
	  --logs $(BLOCK_WORK)/logs/ihp-sg13g2/prbs7/kitff --out $(BLOCK_KITFF)/final --src $(BLOCK_KITFF)/prbs7_par.v
	$(PY) $(BLOCK_DIR)/scripts/sta_block.py --results $(BLOCK_WORK)/results/ihp-sg13g2/prbs7/kitff \
	  --out $(BLOCK_KITFF)/sta --kit-flop
	@echo "block-kitff: done (the slacks above are the kit flip-flop comparison's, not the stqa block's)"

block-clean:
	rm -rf $(BLOCK_WORK)

test-block:
	$(PY) -m pytest tests/test_block.py -rA -p no:cacheprovider $(PYTEST_ARGS)
