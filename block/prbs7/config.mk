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
# every corner of spec/spec.yaml, each one the platform names (its config.mk: TYP_LIB_FILES,
# SLOW_LIB_FILES, FAST_LIB_FILES, each extended by ADDITIONAL_<TYP|SLOW|FAST>_LIBS)
STQA_CORNERS := $(shell $(STQA_PY) $(BLOCK_DIR)/scripts/specvar.py --keys corners)
$(if $(STQA_CORNERS),,$(error spec/spec.yaml: corners not readable))
STQA_PLATFORM_CORNER_typ := TYP
STQA_PLATFORM_CORNER_slow := SLOW
STQA_PLATFORM_CORNER_fast := FAST
$(foreach c,$(STQA_CORNERS),$(if $(STQA_PLATFORM_CORNER_$(c)),,$(error spec/spec.yaml: corner '$(c)' is none of the platform's (typ, slow, fast))))
$(foreach c,$(STQA_CORNERS),$(eval STQA_LIB_$(c) := $(shell $(STQA_PY) $(BLOCK_DIR)/scripts/specvar.py --path corners.$(c).liberty)))
$(foreach c,$(STQA_CORNERS),$(if $(STQA_LIB_$(c)),,$(error spec/spec.yaml: corners.$(c).liberty not readable)))
export ADDITIONAL_LEFS = $(STQA_ROOT)/views/lef/stqa.lef
$(foreach c,$(STQA_CORNERS),$(eval export ADDITIONAL_$(STQA_PLATFORM_CORNER_$(c))_LIBS = $(STQA_LIB_$(c))))
# The flow itself times with the typ Liberty alone: the platform sets LIB_FILES = TYP_LIB_FILES
# and no CORNERS, so SLOW_LIB_FILES and FAST_LIB_FILES are read only where CORNERS is set. The
# block's sign-off timing at every corner is OpenSTA's (scripts/sta_block.py, make block-sta).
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
