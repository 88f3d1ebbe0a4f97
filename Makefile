# stqa: one target a step. Each area's targets live in mk/<area>.mk.
#   make setup   install what the project uses (apt and PyPI packages)
#   make all     build the library (layout, extraction, views) and run stqa and the sign-off gates
#   make test    run the tests (the CI job)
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

.PHONY: all setup test unmet clean report
all:

include $(sort $(wildcard mk/*.mk))

# the main job: every area's `all:` prerequisites (cells, sign-off, extraction check), then
# stqa on the library, the kit-cell XOR, the demonstrator block and the figures report
all: stqa-check kitxor block-ci report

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

# reports/figures.md from the build folder (cell size, timing against the kit, the block
# with our flip-flop and, for comparison, with the kit's sg13g2_dfrbpq_1)
report: cells char-report block-ci block-kitff
	$(MAKE) --no-print-directory -s block-report >/dev/null
	$(PY) tools/report.py --command "make report"

clean:
	rm -rf $(BUILD)
