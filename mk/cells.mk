# Cell layout: stqa_tspc_dff_1 drawn by a klayout.db script (no PCells, no kit cell copied).
#
#   make cells     build/cells/stqa_tspc_dff_1.gds from cells/layout/stqa_tspc_dff_1.py
#
# Each cell script (cells/layout/<cell>.py) draws on the library's drawing module cells/draw.py
# (row template, design rules, device rows, contacts, rails, pins); a cell is redrawn when
# either changes.
#
# The hand-written schematic is cells/netlist/stqa_tspc_dff_1.cdl (not generated).

PY ?= $(PYTHON_EXE)
BUILD ?= build

CELLS_LAYOUT_SCRIPTS := $(wildcard cells/layout/*.py)
CELLS_DRAW := cells/draw.py
CELLS_GDS := $(BUILD)/cells/stqa_tspc_dff_1.gds

.PHONY: cells
cells: $(CELLS_GDS)

$(BUILD)/cells/%.gds: cells/layout/%.py $(CELLS_DRAW)
	@mkdir -p $(dir $@)
	$(PY) $< $@.tmp
	mv -f $@.tmp $@
