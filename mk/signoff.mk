# Sign-off gates with the kit's KLayout decks (signoff/drc.py, signoff/lvs.py, signoff/abut.py).
#   make signoff        all three gates on every spec cell; runs each, fails if any failed
#   make signoff-drc    kit DRC of each lone cell (extra rules on, no density)
#   make signoff-lvs    kit LVS (deep) against cells/netlist/<cell>.cdl + port order vs spec.yaml
#   make signoff-abut   kit DRC of one three-row abutment array of every spec cell: each beside
#                       itself, beside each other cell (both orders, every mirror pairing) and
#                       beside kit cells (signoff/abut.py --with)
#   make test-signoff   the gates' tests (tests/test_drc_gate.py, test_lvs_gate.py, test_abut.py)
# Results: $(BUILD)/signoff/<gate>/<cell>/ (drc_summary.json / lvs_summary.json, kit reports).
PY ?= $(PYTHON_EXE)
BUILD ?= build
# every cell of spec/spec.yaml (SPEC_CELLS, read by the Makefile); a gate runs on each and fails
# if any cell failed
SIGNOFF_CELLS ?= $(SPEC_CELLS)
SIGNOFF_GDS := $(foreach c,$(SIGNOFF_CELLS),$(BUILD)/cells/$(c).gds)
SIGNOFF_CDL := $(foreach c,$(SIGNOFF_CELLS),cells/netlist/$(c).cdl)
SIGNOFF_DIR := $(BUILD)/signoff
SIGNOFF_NEED = @test -n "$(SIGNOFF_CELLS)" || { echo "signoff.mk: no cells read from spec/spec.yaml" >&2; exit 2; }

.PHONY: signoff signoff-drc signoff-lvs signoff-abut test-signoff


signoff:
	@rc=0; \
	$(MAKE) --no-print-directory signoff-drc || rc=1; \
	$(MAKE) --no-print-directory signoff-lvs || rc=1; \
	$(MAKE) --no-print-directory signoff-abut || rc=1; \
	if [ $$rc -ne 0 ]; then echo "signoff: FAIL (see the gate lines above)"; fi; exit $$rc

signoff-drc: $(SIGNOFF_GDS)
	$(SIGNOFF_NEED)
	@rc=0; for c in $(SIGNOFF_CELLS); do \
	  echo "$(PY) -m signoff.drc --gds $(BUILD)/cells/$$c.gds --cell $$c --run-dir $(SIGNOFF_DIR)/drc/$$c"; \
	  $(PY) -m signoff.drc --gds $(BUILD)/cells/$$c.gds --cell $$c \
	    --run-dir $(SIGNOFF_DIR)/drc/$$c || rc=1; done; exit $$rc

signoff-lvs: $(SIGNOFF_GDS) $(SIGNOFF_CDL)
	$(SIGNOFF_NEED)
	@rc=0; for c in $(SIGNOFF_CELLS); do \
	  echo "$(PY) -m signoff.lvs --gds $(BUILD)/cells/$$c.gds --cdl cells/netlist/$$c.cdl --cell $$c --run-dir $(SIGNOFF_DIR)/lvs/$$c"; \
	  $(PY) -m signoff.lvs --gds $(BUILD)/cells/$$c.gds --cdl cells/netlist/$$c.cdl --cell $$c \
	    --run-dir $(SIGNOFF_DIR)/lvs/$$c || rc=1; done; exit $$rc

# one array: the first cell with --with each other cell
signoff-abut: $(SIGNOFF_GDS)
	$(SIGNOFF_NEED)
	@first=""; with=""; for c in $(SIGNOFF_CELLS); do \
	  if [ -z "$$first" ]; then first=$$c; else with="$$with --with $(BUILD)/cells/$$c.gds:$$c"; fi; done; \
	  echo "$(PY) -m signoff.abut --gds $(BUILD)/cells/$$first.gds --cell $$first$$with --run-dir $(SIGNOFF_DIR)/abut/all"; \
	  $(PY) -m signoff.abut --gds $(BUILD)/cells/$$first.gds --cell $$first $$with \
	    --run-dir $(SIGNOFF_DIR)/abut/all

test-signoff:
	$(PY) -m pytest tests/test_drc_gate.py tests/test_lvs_gate.py tests/test_abut.py \
	  -rA -p no:cacheprovider $(PYTEST_ARGS)
