# Cell layouts: each cell of spec/spec.yaml (SPEC_CELLS, read by the Makefile) drawn by its
# klayout.db script (no PCells, no kit cell copied).
#
#   make cells     build/cells/<cell>.gds from cells/layout/<cell>.py, for every spec cell
#
# Each cell script (cells/layout/<cell>.py) draws on the library's drawing module cells/draw.py
# (row template, design rules, device rows, contacts, rails, pins); a cell is redrawn when
# either changes.
#
# The hand-written schematic of a cell is cells/netlist/<cell>.cdl (not generated).

PY ?= $(PYTHON_EXE)
BUILD ?= build

CELLS_LAYOUT_SCRIPTS := $(wildcard cells/layout/*.py)
CELLS_DRAW := cells/draw.py
CELLS_GDS := $(foreach c,$(SPEC_CELLS),$(BUILD)/cells/$(c).gds)

.PHONY: cells
cells: $(CELLS_GDS)
	$(SPEC_CELLS_NEED)

$(BUILD)/cells/%.gds: cells/layout/%.py $(CELLS_DRAW)
	@mkdir -p $(dir $@)
	$(PY) $< $@.tmp
	mv -f $@.tmp $@
