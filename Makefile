# stqa: one target a step. Each area's targets live in mk/<area>.mk.
#   make setup   install what the project uses (apt and PyPI packages)
#   make all     every step of ALL_STEPS below, one progress line a step (tools/steps.py)
#   make test    run the tests (the CI job)
#   make views   copy the fresh views and reports from build/ over the committed ones (the one
#                target that writes tracked files; then review `git diff` and commit)
# Every other step writes under build/ only: build/views/{lef,lib,verilog}, build/reports.
SHELL := /bin/bash
PY ?= $(PYTHON_EXE)
ifeq ($(PY),)
PY := /opt/eda/bin/python3
endif
BUILD := build
export PYTHONPATH := $(CURDIR)$(if $(PYTHONPATH),:$(PYTHONPATH))
export PDK := ihp-sg13g2
# a run of ngspice uses one thread
export OMP_NUM_THREADS := 1

.PHONY: all setup test unmet clean report figures views views-lef views-lib views-verilog \
        views-report views-lowfreq views-toggle check-views
all:

# The cells of the specification (spec/spec.yaml cells:, in its order; stqa/spec.py checks each
# entry's kind). Every step below loops over this list. When it cannot be read the list is
# empty and every target that needs it fails on $(SPEC_CELLS_NEED), never loops over nothing.
SPEC_CELLS := $(shell $(PY) -m stqa.spec cells)
SPEC_CELLS_NEED = @test -n "$(SPEC_CELLS)" || { echo "make: no cells read from spec/spec.yaml (python -m stqa.spec cells)" >&2; exit 2; }

include $(sort $(wildcard mk/*.mk))

# The steps of `make all`, in order, each one make target (run by tools/steps.py, which prints
# a line as each starts and ends and while it runs). `report` is split into its inputs
# (block-ci, char-report, block-kitff, pictures) and `figures`, so no step runs twice.
# check-views compares the fresh LEF, Verilog model and figures report with the committed ones.
ALL_STEPS := cells signoff simcheck lef verilog stqa-check kitxor block-ci char-report \
             lowfreq-check block-kitff pictures figures check-views
all:
	@$(PY) tools/steps.py $(ALL_STEPS)

setup:
	bash tools/setup.sh

# The tests: the unmet list first, then pytest (whose closing line ends the output).
test:
	@$(MAKE) --no-print-directory unmet
	$(PY) -m pytest tests -rA -p no:cacheprovider $(PYTEST_ARGS)

unmet:
	@echo "==================== UNMET.md ===================="
	@cat UNMET.md
	@echo "=================================================="

# build/reports/figures.md from the build folder (cell size, timing against the kit, the block
# with our flip-flop and, for comparison, with the kit's sg13g2_dfrbpq_1), and the pictures of
# mk/pictures.mk (PNGs of the cells and the routed block).
report: cells char-report block-ci block-kitff pictures
	@$(MAKE) --no-print-directory figures

# the figures report alone, from what the build folder holds
figures:
	$(MAKE) --no-print-directory -s block-report >/dev/null
	$(PY) tools/report.py --command "make report" --out $(BUILD)/reports/figures.md

# the committed views and reports against the fresh ones in build/ (tools/views.py)
VIEWS_CHECK ?= lef verilog report
check-views:
	$(PY) tools/views.py check $(VIEWS_CHECK)

# Refresh the committed views from fresh runs, in order: the LEF, the Liberty files, the
# Verilog model from the new typ Liberty, the block's derived sources, then the reports (which
# read the committed views). Review `git diff` and commit. No test calls these targets.
views:
	$(MAKE) --no-print-directory views-lef
	$(MAKE) --no-print-directory views-lib
	$(MAKE) --no-print-directory views-verilog
	$(MAKE) --no-print-directory views-block-sources
	$(MAKE) --no-print-directory views-lowfreq
	$(MAKE) --no-print-directory views-toggle
	$(MAKE) --no-print-directory views-report
views-lef: lef
	$(PY) tools/views.py update lef
views-lib: char
	$(PY) tools/views.py update lib
views-verilog: verilog
	$(PY) tools/views.py update verilog
views-lowfreq: lowfreq
	$(PY) tools/views.py update lowfreq
views-toggle: toggle
	$(PY) tools/views.py update toggle
views-report: report stqa-kit-report
	$(PY) tools/views.py update report stqa-kit pictures

clean:
	rm -rf $(BUILD)
