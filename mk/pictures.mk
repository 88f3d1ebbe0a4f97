# Layout pictures: a small PNG of each cell and of the routed block, drawn by KLayout's
# LayoutView in batch with the kit's layer properties (tools/snapshot.py; sizes and colours
# from spec/spec.yaml `pictures`).
#   make pictures        build/reports/<cell>.png for every cell of spec/spec.yaml and
#                        build/reports/<block>.png of the routed block (runs the block flow)
#   make test-pictures   the tests of this area (tests/test_pictures.py)
PY ?= $(PYTHON_EXE)
BUILD ?= build
PICTURES_DIR := $(BUILD)/reports
PICTURES_CELLS := $(SPEC_CELLS)
PICTURES_BLOCK := $(shell $(PY) block/prbs7/scripts/specvar.py block.name)
PICTURES_DEPS := tools/snapshot.py spec/spec.yaml
PICTURES_RUN := $(PY) tools/snapshot.py
PICTURES_CELL_PNG := $(foreach c,$(PICTURES_CELLS),$(PICTURES_DIR)/$(c).png)
ifeq ($(BLOCK_STAMP)$(BLOCK_RES),)
$(error pictures.mk: BLOCK_STAMP and BLOCK_RES come from mk/block.mk, which was not read first)
endif

.PHONY: pictures test-pictures

pictures: $(PICTURES_CELL_PNG) $(PICTURES_DIR)/$(PICTURES_BLOCK).png
	@test -n "$(PICTURES_CELLS)" || { echo "pictures.mk: no cells read from spec/spec.yaml" >&2; exit 2; }
	@test -n "$(PICTURES_BLOCK)" || { echo "pictures.mk: no block name read from spec/spec.yaml" >&2; exit 2; }

# a cell: its GDS, drawn by the rule of mk/cells.mk (`make cells`)
$(PICTURES_CELL_PNG): $(PICTURES_DIR)/%.png: $(BUILD)/cells/%.gds $(PICTURES_DEPS)
	$(PICTURES_RUN) --gds $< --cell $* --out $@

# the routed block: the flow's final GDS, made when the flow's stamp is (mk/block.mk)
$(PICTURES_DIR)/$(PICTURES_BLOCK).png: $(BLOCK_STAMP) $(PICTURES_DEPS)
	$(PICTURES_RUN) --gds $(BLOCK_RES)/6_final.gds --cell $(PICTURES_BLOCK) --out $@

test-pictures:
	$(PY) -m pytest tests/test_pictures.py -rA -p no:cacheprovider $(PYTEST_ARGS)
