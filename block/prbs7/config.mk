# OpenROAD-flow-scripts design configuration of the PRBS demonstrator block (prbs7_par).
# Run through mk/block.mk (make block-flow), which sets WORK_HOME=build/block.
# Our cell's views come from the paths in spec/spec.yaml (corners.<c>.liberty) and the fixed
# view paths of the project (views/lef/stqa.lef, build/cells/<cell>.gds of every spec cell).
BLOCK_DIR := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
STQA_ROOT := $(abspath $(BLOCK_DIR)/../..)
STQA_PY ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)

export PLATFORM = ihp-sg13g2
export DESIGN_NAME = prbs7_par
export DESIGN_NICKNAME = prbs7
# the structural netlist (hand-instantiated cells); synthesis keeps the cells as they are
export VERILOG_FILES ?= $(BLOCK_DIR)/rtl/prbs7_par.v
export SDC_FILE = $(BLOCK_DIR)/constraint.sdc

# our cell's views (STQA_VIEWS=0 only for a scratch comparison run without our cell)
STQA_VIEWS ?= 1
ifeq ($(STQA_VIEWS),1)
STQA_TYP_LIB := $(shell $(STQA_PY) $(BLOCK_DIR)/scripts/specvar.py --path corners.typ.liberty)
STQA_SLOW_LIB := $(shell $(STQA_PY) $(BLOCK_DIR)/scripts/specvar.py --path corners.slow.liberty)
$(if $(STQA_TYP_LIB),,$(error spec/spec.yaml: corners.typ.liberty not readable))
$(if $(STQA_SLOW_LIB),,$(error spec/spec.yaml: corners.slow.liberty not readable))
export ADDITIONAL_LEFS = $(STQA_ROOT)/views/lef/stqa.lef
export ADDITIONAL_TYP_LIBS = $(STQA_TYP_LIB)
export ADDITIONAL_SLOW_LIBS = $(STQA_SLOW_LIB)
# The specification has no fast corner and the project makes no fast Liberty view: the flow
# reads LIB_FILES = TYP_LIB_FILES (no CORNERS set), so no ADDITIONAL_FAST_LIBS.
STQA_CELLS := $(shell $(STQA_PY) $(STQA_ROOT)/stqa/spec.py cells)
$(if $(STQA_CELLS),,$(error spec/spec.yaml: no cells read (stqa/spec.py cells)))
export ADDITIONAL_GDS = $(foreach c,$(STQA_CELLS),$(STQA_ROOT)/build/cells/$(c).gds)
endif

# Core 60 um x 60 um (the platform's pdn.tcl needs about 54 um each way), 17.5+ um for rings.
export DIE_AREA = 0 0 100 100
export CORE_AREA = 20 20 80 80
export PLACE_DENSITY = 0.35
# the flip-flops are clocked directly by the clock port: CTS buffers removed after CTS
export POST_CTS_TCL = $(BLOCK_DIR)/scripts/post_cts.tcl
# fixed seed for the detailed router
export OR_SEED = 1
