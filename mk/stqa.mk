# stqa row-fit checker, the cell LEF, the kit-library report and the kit-cell XOR.
#   make lef                build/views/lef/stqa.lef from the cells' layout (build/cells/<cell>.gds);
#                           `make views` copies it over the committed views/lef/stqa.lef
#   make stqa-check         stqa rules on every cell of spec/spec.yaml (its GDS + the committed
#                           views/lef/stqa.lef), with the views rules over the committed views:
#                           every spec cell's CDL (cells/netlist/<cell>.cdl), the Liberty file of
#                           every spec corner (corners.*.liberty) and views/verilog/stqa_cells.v;
#                           marker database build/stqa/<cell>.lyrdb
#   make stqa-kit-report    build/reports/stqa_kit.md: the rules over the kit's own sg13g2_stdcell
#                           (`make views` copies it to reports/stqa_kit.md); marker database
#                           build/reports/stqa_kit.lyrdb (not committed)
#   make stqa-bench         stqa and the kit's DRC over the kit's sg13g2_stdcell GDS in one run:
#                           both wall times and their ratio, build/reports/stqa_bench.md (not a
#                           test; STQA_BENCH_DRC_JOBS cells' DRC at a time, default 1)
#   make stqa-cases         the planted cases under build/stqa_cases/
#   make kitxor             no kit cell equal to ours (Activ, GatPoly, Metal1 XOR)
#   make test-stqa          the tests of this area
PY ?= $(PYTHON_EXE)
BUILD ?= build
STQA_CELLS := $(SPEC_CELLS)
STQA_GDS := $(foreach c,$(STQA_CELLS),$(BUILD)/cells/$(c).gds)
STQA_LEF := views/lef/stqa.lef
STQA_FRESH_LEF := $(BUILD)/views/lef/stqa.lef
STQA_RUN := PYTHON_EXE=$(PY) bin/stqa
STQA_CDL := $(foreach c,$(STQA_CELLS),cells/netlist/$(c).cdl)
STQA_LIBS := $(shell $(PY) -c "import sys; sys.path.insert(0, '.'); from stqa import spec; print(' '.join(c['liberty'] for c in spec.load()['corners'].values()))")
STQA_VERILOG := views/verilog/stqa_cells.v
# no cell list (spec unreadable) is an error, never an empty loop
STQA_NEED_CELLS = @test -n "$(STQA_CELLS)" || { echo "stqa.mk: no cells read from spec/spec.yaml" >&2; exit 2; }

# the benchmark's input: the kit's library unless both are given
STQA_BENCH_GDS ?=
STQA_BENCH_LEF ?=
STQA_BENCH_DRC_JOBS ?= 1

.PHONY: lef stqa-check stqa-kit-report stqa-bench stqa-cases kitxor test-stqa

lef: cells
	$(STQA_NEED_CELLS)
	$(PY) tools/gen_lef.py --gds $(STQA_GDS) --out $(STQA_FRESH_LEF)

stqa-check: cells
	$(STQA_NEED_CELLS)
	@test -n "$(STQA_LIBS)" || { echo "stqa.mk: no corners.*.liberty read from spec/spec.yaml" >&2; exit 2; }
	@set -e; for c in $(STQA_CELLS); do \
	  $(STQA_RUN) --gds $(BUILD)/cells/$$c.gds --lef $(STQA_LEF) --cell $$c \
	    --cdl $(STQA_CDL) --lib $(STQA_LIBS) --verilog $(STQA_VERILOG) --rdb $(BUILD)/stqa/$$c.lyrdb; done

stqa-kit-report:
	@mkdir -p $(BUILD)/reports
	$(STQA_RUN) --kit-lib --report $(BUILD)/reports/stqa_kit.md --rdb $(BUILD)/reports/stqa_kit.lyrdb

stqa-bench:
	PYTHON_EXE=$(PY) $(PY) -m stqa.bench --command "make stqa-bench" --drc-jobs $(STQA_BENCH_DRC_JOBS) \
	  --run-dir $(BUILD)/stqa_bench --out $(BUILD)/reports/stqa_bench.md \
	  $(if $(STQA_BENCH_GDS)$(STQA_BENCH_LEF),--gds "$(STQA_BENCH_GDS)" --lef "$(STQA_BENCH_LEF)")

stqa-cases:
	$(PY) tests/cases/stqa/make_cases.py --out $(BUILD)/stqa_cases

kitxor: cells
	$(STQA_NEED_CELLS)
	@set -e; for c in $(STQA_CELLS); do \
	  $(PY) -m stqa.kitxor --gds $(BUILD)/cells/$$c.gds --cell $$c --out $(BUILD)/stqa_kitxor/$$c.txt; done

test-stqa:
	$(PY) -m pytest -p no:cacheprovider tests/test_stqa_*.py tests/test_lef.py tests/test_kitxor.py $(PYTEST_ARGS)
