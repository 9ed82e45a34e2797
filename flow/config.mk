FLOW_FOLDER := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
SC_HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# DESIGN
export DESIGN_NAME = sequencer
export DESIGN_NICKNAME = sequencer
export PLATFORM = sky130hd

export VERILOG_FILES = $(abspath $(FLOW_FOLDER)/../rtl/sequencer.sv)
export SDC_FILE = $(FLOW_FOLDER)/sequencer.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
# Repair sees both corners at once, so hold is fixed at the fast corner too.
# The hold margin covers the difference between that and timing one corner at
# a time.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SC_HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SC_HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
# The core spans two pitches of the kit's met4 and met5 straps.
export DIE_AREA = 0 0 80 80
export CORE_AREA = 10 10 70 70
export PLACE_DENSITY = 0.5
