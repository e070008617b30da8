LOGIC_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
LOGIC_ROOT := $(abspath $(LOGIC_FLOW)/../..)
PDK_ROOT ?= /opt/pdk
LOGIC_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = decision
export DESIGN_NICKNAME = decision
export PLATFORM = sky130hd

export VERILOG_FILES = $(LOGIC_ROOT)/rtl/decision.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(LOGIC_FLOW)/constraint.sdc

# repair against both ends, not only the typical view. At 1.6 V the cold ss
# view is slower than the hot one for these cells, so it is the slow corner.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LOGIC_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LOGIC_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.05

# the block sits inside the stage, and port buffers would eat the 1 ns select budget
export DONT_BUFFER_PORTS = 1

# the met5 straps of the stock grid need a core over 27.2 um wide
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.74 54.4
export PLACE_DENSITY = 0.5
