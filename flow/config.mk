export DESIGN_NAME = alfbiasref_trim_dec
export PLATFORM = sky130hd

FLOW_SOURCE := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
PROJECT_ROOT := $(abspath $(FLOW_SOURCE)..)

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/alfbiasref_trim_dec.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_SOURCE)alfbiasref_trim_dec.sdc

# repair at both Liberty corners
SKY130_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# fixed floorplan, a few dozen cells and 20 pins
export DIE_AREA = 0 0 60 60
export CORE_AREA = 10 10 50 50
export PLACE_DENSITY = 0.4

# the timing-driven placer removes the synthesis buffers first, which leaves magb[2] a
# wire from its pin, so the pin would carry 0.1 pF of R1 switch gate unbuffered
export GPL_TIMING_DRIVEN = 0

export OR_SEED = 1
