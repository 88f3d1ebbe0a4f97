# Parasitic extraction (Magic, signoff/pex.py) of the flip-flop and the functional check of the
# extracted netlist against the Verilog model (ngspice at every corner of spec/spec.yaml, and
# Icarus Verilog; signoff/simcheck.py).
#   make pex        -> build/pex/stqa_tspc_dff_1.spice
#   make simcheck   extracted netlist vs Verilog model, one fixed stimulus, every corner
#   make pex-clkq   CLK->Q at typ from the extracted and from the schematic netlist (a report)
#   make test-pex   tests/test_pex_sim.py (builds what it needs with make pex and make simcheck)
PY ?= $(PYTHON_EXE)
BUILD ?= build
PEX_CELL ?= stqa_tspc_dff_1
PEX_GDS ?= $(BUILD)/cells/$(PEX_CELL).gds
PEX_NETLIST := $(BUILD)/pex/$(PEX_CELL).spice
PEX_SCHEMATIC ?= cells/netlist/$(PEX_CELL).cdl
SIMCHECK_VERILOG ?= views/verilog/stqa_cells.v

.PHONY: pex simcheck pex-clkq test-pex

pex: $(PEX_NETLIST)

$(PEX_NETLIST): $(PEX_GDS) signoff/pex.py signoff/pex/extract.tcl spec/spec.yaml
	$(PY) signoff/pex.py --cell $(PEX_CELL) --gds $(PEX_GDS) --out $@ --work $(BUILD)/pex/$(PEX_CELL).work

simcheck: $(PEX_NETLIST)
	$(PY) signoff/simcheck.py --cell $(PEX_CELL) --netlist $(PEX_NETLIST) \
	  --verilog $(SIMCHECK_VERILOG) --work $(BUILD)/pex/simcheck/$(PEX_CELL)

pex-clkq: $(PEX_NETLIST)
	$(PY) signoff/simcheck.py --cell $(PEX_CELL) --netlist $(PEX_NETLIST) --corner typ \
	  --verilog $(SIMCHECK_VERILOG) --work $(BUILD)/pex/simcheck/$(PEX_CELL).clkq.pex --measure
	$(PY) signoff/simcheck.py --cell $(PEX_CELL) --netlist $(PEX_SCHEMATIC) --netlist-kind cdl \
	  --corner typ --verilog $(SIMCHECK_VERILOG) --work $(BUILD)/pex/simcheck/$(PEX_CELL).clkq.sch --measure

test-pex:
	$(PY) -m pytest tests/test_pex_sim.py -rA -p no:cacheprovider
