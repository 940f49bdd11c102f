export PLATFORM = ihp-sg13g2
export DESIGN_NAME = rowtest_central
export DESIGN_NICKNAME = rowtest_central

# PATHS
# Both are taken from where this file lies when the flow reads it, because ORFS runs from its own folder.
export ROWTEST_HOME := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_ROOT := $(abspath $(ROWTEST_HOME)/../..)
CENTRAL_CELLS = us_fill_dh us_isolo_x1 us_lsdn_x1 us_lsup_x1 us_lsupen_x1

# NETLIST
# The netlist is gate level, so Yosys only copies it.
export VERILOG_FILES = $(ROWTEST_HOME)/rowtest_central.v
export SYNTH_NETLIST_FILES = $(VERILOG_FILES)
export SDC_FILE = $(ROWTEST_HOME)/constraint.sdc

# CENTRAL VIEWS
export ADDITIONAL_LEFS = $(foreach cell,$(CENTRAL_CELLS),$(PROJECT_ROOT)/build/lef/$(cell).lef)
export ADDITIONAL_GDS = $(foreach cell,$(CENTRAL_CELLS),$(PROJECT_ROOT)/build/gds/$(cell).gds)
export ADDITIONAL_TYP_LIBS = $(PROJECT_ROOT)/build/lib/usableshift_central_typ_1p20V_3p30V_25C.lib
export ADDITIONAL_SLOW_LIBS = $(PROJECT_ROOT)/build/lib/usableshift_central_slow_1p08V_3p00V_125C.lib
export ADDITIONAL_FAST_LIBS = $(PROJECT_ROOT)/build/lib/usableshift_central_fast_1p32V_3p60V_m40C.lib

# FLOORPLAN
# The kit's PDN stops with PDN-0185 on a core under 53.6 um on a side. At 8% the
# core is about 65 um, so the cells can shrink by about a fifth before that happens.
export CORE_UTILIZATION = 8
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY = 0.35

# PORTS
# The 3.3 V ports must meet only shifter pins, so ORFS adds no port buffers.
# Signal pins stay off the side edges, where the VDDH strap comes in on Metal3.
export DONT_BUFFER_PORTS = 1
export PLACE_PINS_ARGS = -exclude left:* -exclude right:*

# HOOKS
export POST_SYNTH_TCL = $(ROWTEST_HOME)/dont_touch.tcl
export POST_FLOORPLAN_TCL = $(ROWTEST_HOME)/place_cells.tcl
export PRE_PDN_TCL = $(ROWTEST_HOME)/pre_pdn.tcl
export POST_PDN_TCL = $(ROWTEST_HOME)/post_pdn.tcl
export ROWTEST_DOMAINS = $(ROWTEST_HOME)/domains.toml
export VDDH_STRAP_WIDTH = 1.0
