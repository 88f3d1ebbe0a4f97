# Sign-off gates with the kit's KLayout decks (signoff/drc.py, signoff/lvs.py, signoff/abut.py).
#   make signoff        all three gates on the cell; runs each, fails if any failed
#   make signoff-drc    kit DRC of the lone cell (extra rules on, no density)
#   make signoff-lvs    kit LVS (deep) against cells/netlist/<cell>.cdl + port order vs spec.yaml
#   make signoff-abut   kit DRC of a three-row abutment array (the cell beside itself and kit cells)
#   make test-signoff   the gates' tests (tests/test_drc_gate.py, test_lvs_gate.py, test_abut.py)
# Results: $(BUILD)/signoff/<gate>/<cell>/ (drc_summary.json / lvs_summary.json, kit reports).
PY ?= $(PYTHON_EXE)
BUILD ?= build
SIGNOFF_CELL ?= stqa_tspc_dff_1
SIGNOFF_GDS ?= $(BUILD)/cells/$(SIGNOFF_CELL).gds
SIGNOFF_CDL ?= cells/netlist/$(SIGNOFF_CELL).cdl
SIGNOFF_DIR := $(BUILD)/signoff

.PHONY: signoff signoff-drc signoff-lvs signoff-abut test-signoff


signoff:
	@rc=0; \
	$(MAKE) --no-print-directory signoff-drc || rc=1; \
	$(MAKE) --no-print-directory signoff-lvs || rc=1; \
	$(MAKE) --no-print-directory signoff-abut || rc=1; \
	if [ $$rc -ne 0 ]; then echo "signoff: FAIL (see the gate lines above)"; fi; exit $$rc

signoff-drc: $(SIGNOFF_GDS)
	$(PY) -m signoff.drc --gds $(SIGNOFF_GDS) --cell $(SIGNOFF_CELL) \
	  --run-dir $(SIGNOFF_DIR)/drc/$(SIGNOFF_CELL)

signoff-lvs: $(SIGNOFF_GDS) $(SIGNOFF_CDL)
	$(PY) -m signoff.lvs --gds $(SIGNOFF_GDS) --cdl $(SIGNOFF_CDL) --cell $(SIGNOFF_CELL) \
	  --run-dir $(SIGNOFF_DIR)/lvs/$(SIGNOFF_CELL)

signoff-abut: $(SIGNOFF_GDS)
	$(PY) -m signoff.abut --gds $(SIGNOFF_GDS) --cell $(SIGNOFF_CELL) \
	  --run-dir $(SIGNOFF_DIR)/abut/$(SIGNOFF_CELL)

test-signoff:
	$(PY) -m pytest tests/test_drc_gate.py tests/test_lvs_gate.py tests/test_abut.py \
	  -rA -p no:cacheprovider $(PYTEST_ARGS)
