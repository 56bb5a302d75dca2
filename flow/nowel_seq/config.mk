# nowel_seq on sky130hd, for the stock flow run from outside its tree (tools/seq_flow.py)

NOWEL_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
NOWEL_ROOT := $(abspath $(NOWEL_FLOW)/../..)

export DESIGN_NAME = nowel_seq
export PLATFORM    = sky130hd

export VERILOG_FILES = $(NOWEL_ROOT)/rtl/nowel_seq.sv
export SDC_FILE      = $(NOWEL_FLOW)/nowel_seq.sdc

# Results, logs and reports stay in the project's build folder
export WORK_HOME ?= $(NOWEL_ROOT)/build/seq_flow
export NUM_CORES = 2

# Slow and fast corners
# Synthesis still maps with the platform's typical Liberty.
SKY130HD_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan
# The die is set by the power grid's met4 and met5 pitch of about 27 um rather than by the
# few cells, so that each layer gets two straps.
export DIE_AREA      = 0 0 60 60
export CORE_AREA     = 5.52 5.44 54.28 54.4
export PLACE_DENSITY = 0.3

# Timing repair
# The port budgets count from the built tree, so the tree's own timing repair is skipped
# and post_cts.tcl repairs once the SDC has been read again. SDC_FILE is unset by then.
export HOLD_SLACK_MARGIN      = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(NOWEL_FLOW)/post_cts.tcl
export NOWEL_SDC              = $(SDC_FILE)
