# ----------------------------------------------------------------------
# config.mk          ORFS settings of the conversion control
# ----------------------------------------------------------------------
CICAR_FLOW := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
CICAR_RTL  := $(abspath $(CICAR_FLOW)/../rtl)
CICAR_LIB  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# Design
export DESIGN_NAME        = cicar_ctrl
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(CICAR_RTL)/cicar_ctrl.sv $(CICAR_RTL)/cicar_ddr.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(CICAR_FLOW)/cicar_ctrl.sdc

# The kit's full adder costs 1 ns at ss on the half-period path from the
# step latches to DOUT, so the bit counts are mapped to plain gates.
export ADDER_MAP_FILE    :=

# A set flop takes 1.25 to 1.5 ns from clock to output at ss, which leaves
# the two-edge outputs no room on their half period. Flops that start at 1
# are therefore reset flops between inverters.
export DONT_USE_CELLS    += sky130_fd_sc_hd__dfstp_1 sky130_fd_sc_hd__dfstp_2 sky130_fd_sc_hd__dfstp_4 \
                            sky130_fd_sc_hd__dfsbp_1 sky130_fd_sc_hd__dfsbp_2 \
                            sky130_fd_sc_hd__dfbbp_1 sky130_fd_sc_hd__dfbbn_1 sky130_fd_sc_hd__dfbbn_2

# SDC_FILE is erased before the CTS step ends, so the post-CTS script
# reads the constraints under a name of its own.
export CICAR_SDC_FILE     = $(SDC_FILE)

# Corners
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(CICAR_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES     = $(CICAR_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan and placement
export CORE_UTILIZATION   = 55
export CORE_ASPECT_RATIO  = 1
export CORE_MARGIN        = 2
export PLACE_DENSITY      = 0.70

# Threads
export NUM_CORES          = 2

# Timing repair
export SETUP_SLACK_MARGIN     = 0.1
export HOLD_SLACK_MARGIN      = 0.1
export TNS_END_PERCENT        = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(CICAR_FLOW)/post_cts.tcl
