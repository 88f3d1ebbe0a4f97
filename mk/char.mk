# Characterisation of every cell of spec/spec.yaml (ngspice) -> build/views/lib/*.lib,
# build/views/verilog/stqa_cells.v (`make views` copies them over the committed views/)
#
#   make char          fresh characterisation of every spec cell and corner into build/views/lib/
#                      (file names: the spec's corners.*.liberty base names; one Liberty a
#                      corner holding every cell; the arcs by each cell's kind; each clock
#                      pin's min_period and min_pulse_width from CHAR_TOGGLE, reports/toggle.md)
#   make char-cells    what `make char` and `make lowfreq` would run: each cell, its kind,
#                      netlist and arcs (char/characterise.py --dry-run; nothing simulated)
#   make char-fresh    the same as make char (what tests/test_liberty.py compares with)
#   make verilog       build/views/verilog/stqa_cells.v from the committed typ Liberty
#   make char-indep    independent ngspice benches (char/indep/) against the committed Liberty
#                      of every corner, for every spec cell by its kind: the flip-flop's
#                      tables (corners, centre, the figures report's CLK->Q points), limits,
#                      pin capacitances and settled leakage; a divider's toggle function,
#                      CLK->Q tables (corners, centre, report points) and, with reset, its
#                      RESET_B->Q clear (corners, centre), one recovery and one removal point;
#                      CHAR_JOBS (cell, corner) checks at a time; exit 1 on any disagreement
#   make char-report   build/char/kit_compare.md: the flip-flop's CLK->Q, setup, hold next to
#                      the kit's sg13g2_dfrbp_1 / sg13g2_dfrbpq_1 (Liberty); each divider's area,
#                      CLK->Q and energy per input cycle next to the kit's divide-by-two from
#                      kit cells (spec kit_compare; simulated, the kit cells extracted from
#                      the kit GDS by signoff/pex.py)
#   make lowfreq       build/reports/lowfreq.md, one part a spec cell (the searches by its
#                      kind): how long each state holds with the clock stopped, and the lowest
#                      clock frequency searched over every state and transition (a divider:
#                      dividing by itself; the static one must divide at the floor)
#                      (char/retention.py; about 12 min with CHAR_JOBS=2); `make views` copies
#                      it to reports/lowfreq.md
#   make lowfreq-check the committed reports/lowfreq.md against the independent bench, every
#                      spec cell (char/indep/run_lowfreq.py: every case passes at the figure x
#                      (1 + m), the limiting case fails at x (1 - m); the static divider divides
#                      at the floor; each retention time within tolerance)
#   make toggle        build/reports/toggle.md: the highest and the lowest input frequency at
#                      which each entry of the spec's toggle section (a divider, or the flip-flop
#                      wired as a /2) divides correctly, on its extracted netlist (make pex
#                      PEX_CELLS=<cells>), at every process x temperature of the section
#                      (char/toggle.py; TOGGLE_JOBS searches at a time); `make views-toggle`
#                      (part of `make views`) copies it to reports/toggle.md
#   make toggle-check  the committed reports/toggle.md re-simulated: each cell's worst highest
#                      and worst lowest rate at the figure x (1 -+ toggle.check_margin), one
#                      point that must divide and one that must fail (exit 1 on a wrong figure,
#                      2 when the check cannot be made)
#
# Netlist choice (CHAR_NETLIST_SOURCE), each cell's: pex when mk/pex.mk exists (the extracted
# netlist made by `make pex`), else the hand schematic when it exists, else the scratch netlist
# written by char/scratch_netlist.py. Override with `make char CHAR_NETLIST_SOURCE=schematic`.
# CHAR_NETLIST is a pattern: {cell} stands for the cell's name (the scripts fill it in).
# Area: from the GDS prBoundary when the GDS exists, else CHAR_AREA (a placeholder, marked so
# in the Liberty header).

PY ?= $(PYTHON_EXE)
BUILD ?= build
CHAR_JOBS ?= 3
CHAR_CELLS := $(SPEC_CELLS)
CHAR_SCH_OF = cells/netlist/$(1).cdl
CHAR_SCH := $(foreach c,$(CHAR_CELLS),$(call CHAR_SCH_OF,$(c)))
CHAR_SCRATCH := $(foreach c,$(CHAR_CELLS),$(BUILD)/char/scratch/$(c).cdl)
CHAR_GDS ?= $(BUILD)/cells/{cell}.gds
CHAR_AREA ?= 0
CHAR_NEED = @test -n "$(CHAR_CELLS)" || { echo "char.mk: no cells read from spec/spec.yaml" >&2; exit 2; }

ifneq ($(wildcard mk/pex.mk),)
CHAR_NETLIST_SOURCE ?= pex
else ifeq ($(CHAR_SCH),$(wildcard $(CHAR_SCH)))
CHAR_NETLIST_SOURCE ?= schematic
else
CHAR_NETLIST_SOURCE ?= scratch
endif

ifeq ($(CHAR_NETLIST_SOURCE),pex)
CHAR_NETLIST := $(BUILD)/pex/{cell}.spice
CHAR_NETLIST_DEP := pex
CHAR_MADE_BY := make pex ($(CHAR_NETLIST))
else ifeq ($(CHAR_NETLIST_SOURCE),schematic)
CHAR_NETLIST := cells/netlist/{cell}.cdl
CHAR_NETLIST_DEP := $(CHAR_SCH)
CHAR_MADE_BY := hand schematic $(CHAR_NETLIST) (git)
else ifeq ($(CHAR_NETLIST_SOURCE),scratch)
CHAR_NETLIST := $(BUILD)/char/scratch/{cell}.cdl
CHAR_NETLIST_DEP := $(CHAR_SCRATCH)
CHAR_MADE_BY := SCRATCH netlist from char/scratch_netlist.py (not the cell's schematic)
else
$(error CHAR_NETLIST_SOURCE must be pex, schematic or scratch, not '$(CHAR_NETLIST_SOURCE)')
endif
# the netlist of one cell (the independent benches and the kit comparison take one file)
CHAR_NETLIST_OF = $(subst {cell},$(1),$(CHAR_NETLIST))

# decided when the recipe runs (the GDS may be made by this same make run, e.g. for `pex`)
CHAR_AREA_ARG = $$(if [ -z "$$(for c in $(CHAR_CELLS); do [ -f $(subst {cell},$$c,$(CHAR_GDS)) ] || echo no; done)" ]; \
	then echo --gds $(CHAR_GDS); else echo --area $(CHAR_AREA); fi)

# the toggle table whose highest rates give each clock pin's min_period and min_pulse_width
# (char/toggle.py liberty_clock_limits; a cell or corner without its row stops the run)
CHAR_TOGGLE ?= reports/toggle.md

CHAR_ARGS = --cells $(CHAR_CELLS) --netlist $(CHAR_NETLIST) --netlist-made-by "$(CHAR_MADE_BY)" \
	$(CHAR_AREA_ARG) --jobs $(CHAR_JOBS) --toggle-report $(CHAR_TOGGLE)

.PHONY: char char-fresh char-cells verilog char-indep char-netlist char-report lowfreq lowfreq-check \
	toggle toggle-check toggle-netlists

CHAR_LIB_DIR := $(BUILD)/views/lib
CHAR_VERILOG := $(BUILD)/views/verilog/stqa_cells.v
# the committed typ Liberty (spec corners.typ.liberty); empty if the spec cannot be read
CHAR_TYP_LIB := $(shell $(PY) -c "from stqa import spec; print(spec.load()['corners']['typ']['liberty'])")

$(BUILD)/char/scratch/%.cdl: char/scratch_netlist.py
	$(PY) char/scratch_netlist.py $@ $*

# each cell's netlist, one a line, in the spec's order
char-netlist: $(CHAR_NETLIST_DEP)
	$(CHAR_NEED)
	@for c in $(CHAR_CELLS); do echo "$(CHAR_NETLIST)" | sed "s/{cell}/$$c/"; done

char-cells:
	$(CHAR_NEED)
	$(PY) -m char.characterise $(CHAR_ARGS) --dry-run
	$(PY) char/retention.py --cells $(CHAR_CELLS) --netlist $(CHAR_NETLIST) --dry-run \
		--out $(LOWFREQ_OUT)

char: $(CHAR_NETLIST_DEP)
	$(CHAR_NEED)
	$(PY) -m char.characterise $(CHAR_ARGS) --work $(BUILD)/char/work \
		--out-dir $(CHAR_LIB_DIR) --json $(BUILD)/char/results.json

char-fresh: char

verilog:
	@test -n "$(CHAR_TYP_LIB)" || { echo "char.mk: corners.typ.liberty not read from spec/spec.yaml" >&2; exit 2; }
	$(PY) char/gen_verilog.py --liberty $(CHAR_TYP_LIB) --out $(CHAR_VERILOG)

char-indep: $(CHAR_NETLIST_DEP)
	$(CHAR_NEED)
	$(PY) char/indep/run_indep.py --netlist '$(CHAR_NETLIST)' --cells $(CHAR_CELLS) --jobs $(CHAR_JOBS) --report

char-report: $(CHAR_NETLIST_DEP)
	$(CHAR_NEED)
	@mkdir -p $(BUILD)/char
	$(PY) char/compare_kit.py --netlist '$(CHAR_NETLIST)' --jobs $(CHAR_JOBS) --out $(BUILD)/char/kit_compare.md

# one report, each cell's part in the spec's order (`make views` copies it)
LOWFREQ_OUT := $(BUILD)/reports/lowfreq.md
# the command named in the report's stamp line: with the cells (and the extracted ones) when
# they are not the spec's
LOWFREQ_COMMAND = make lowfreq$(if $(filter-out $(SPEC_CELLS),$(CHAR_CELLS))$(filter-out $(CHAR_CELLS),$(SPEC_CELLS)), CHAR_CELLS='$(CHAR_CELLS)' PEX_CELLS='$(PEX_CELLS)')
lowfreq: $(CHAR_NETLIST_DEP)
	$(CHAR_NEED)
	$(PY) char/retention.py --cells $(CHAR_CELLS) --netlist $(CHAR_NETLIST) --jobs $(CHAR_JOBS) \
		--work $(BUILD)/char/retention --out $(LOWFREQ_OUT) --command "$(LOWFREQ_COMMAND)"

lowfreq-check: $(CHAR_NETLIST_DEP)
	$(CHAR_NEED)
	$(PY) char/indep/run_lowfreq.py --cells $(CHAR_CELLS) --netlist $(CHAR_NETLIST) \
		--report reports/lowfreq.md --jobs $(CHAR_JOBS) --work $(BUILD)/char/indep_lowfreq

# toggle rates (char/toggle.py): the extracted netlist of every cell of the spec's toggle entries
TOGGLE_JOBS ?= 2
TOGGLE_CELLS := $(shell $(PY) -c "from stqa import spec; print(' '.join(sorted({e['cell'] for e in spec.load()['toggle']['entries']})))")

toggle-netlists:
	@test -n "$(TOGGLE_CELLS)" || { echo "char.mk: toggle.entries not read from spec/spec.yaml" >&2; exit 2; }
	$(MAKE) --no-print-directory pex PEX_CELLS="$(TOGGLE_CELLS)"

toggle: toggle-netlists
	$(PY) char/toggle.py run --netlist-dir $(BUILD)/pex --jobs $(TOGGLE_JOBS) \
		--work $(BUILD)/char/toggle --out $(BUILD)/reports/toggle.md --command "make toggle"

toggle-check: toggle-netlists
	$(PY) char/toggle.py check --netlist-dir $(BUILD)/pex --report reports/toggle.md \
		--jobs $(TOGGLE_JOBS) --work $(BUILD)/char/toggle_check
