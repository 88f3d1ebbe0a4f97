# Parasitic extraction (Magic, signoff/pex.py) of every cell of spec/spec.yaml and the
# functional check of each extracted netlist against the Verilog model (ngspice at every corner
# of spec/spec.yaml, and Icarus Verilog; signoff/simcheck.py, whose bench is chosen by the
# cell's kind: a kind without a bench fails, naming it).
#   make pex        -> build/pex/<cell>.spice for every spec cell
#   make simcheck   each extracted netlist vs Verilog model, one fixed stimulus, every corner
#   make pex-clkq   CLK->Q at typ from the extracted and from the schematic netlist (a report)
#   make test-pex   tests/test_pex_sim.py (builds what it needs with make pex and make simcheck)
PY ?= $(PYTHON_EXE)
BUILD ?= build
PEX_CELLS ?= $(SPEC_CELLS)
PEX_NETLISTS := $(foreach c,$(PEX_CELLS),$(BUILD)/pex/$(c).spice)
SIMCHECK_VERILOG ?= views/verilog/stqa_cells.v
PEX_NEED = @test -n "$(PEX_CELLS)" || { echo "pex.mk: no cells read from spec/spec.yaml" >&2; exit 2; }

.PHONY: pex simcheck pex-clkq test-pex

pex: $(PEX_NETLISTS)
	$(PEX_NEED)

$(BUILD)/pex/%.spice: $(BUILD)/cells/%.gds signoff/pex.py signoff/pex/extract.tcl spec/spec.yaml
	$(PY) signoff/pex.py --cell $* --gds $< --out $@ --work $(BUILD)/pex/$*.work

simcheck: $(PEX_NETLISTS)
	$(PEX_NEED)
	@rc=0; for c in $(PEX_CELLS); do \
	  echo "$(PY) signoff/simcheck.py --cell $$c --netlist $(BUILD)/pex/$$c.spice --verilog $(SIMCHECK_VERILOG) --work $(BUILD)/pex/simcheck/$$c"; \
	  $(PY) signoff/simcheck.py --cell $$c --netlist $(BUILD)/pex/$$c.spice \
	    --verilog $(SIMCHECK_VERILOG) --work $(BUILD)/pex/simcheck/$$c || rc=1; done; exit $$rc

pex-clkq: $(PEX_NETLISTS)
	$(PEX_NEED)
	@set -e; for c in $(PEX_CELLS); do \
	  set -x; \
	  $(PY) signoff/simcheck.py --cell $$c --netlist $(BUILD)/pex/$$c.spice --corner typ \
	    --verilog $(SIMCHECK_VERILOG) --work $(BUILD)/pex/simcheck/$$c.clkq.pex --measure; \
	  $(PY) signoff/simcheck.py --cell $$c --netlist cells/netlist/$$c.cdl --netlist-kind cdl \
	    --corner typ --verilog $(SIMCHECK_VERILOG) --work $(BUILD)/pex/simcheck/$$c.clkq.sch --measure; \
	  set +x; done

test-pex:
	$(PY) -m pytest tests/test_pex_sim.py -rA -p no:cacheprovider
