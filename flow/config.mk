HOHTA_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
HOHTA_ROOT := $(abspath $(HOHTA_FLOW)/..)
HOHTA_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export PLATFORM = sky130hd
export DESIGN_NAME = hohta_ctrl

export VERILOG_FILES = $(HOHTA_ROOT)/rtl/hohta_ctrl.sv
export SDC_FILE = $(HOHTA_FLOW)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# about 330 cells after repair, on a square core of roughly 90 um
export CORE_UTILIZATION = 35
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.55

# repair at both library corners, the same ones that flow.py times
export CORNERS = slow fast
export SLOW_LIB_FILES = $(HOHTA_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(HOHTA_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.2
