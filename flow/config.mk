# -----------------------------------------------------------------------------
# config.mk: ORFS settings for the control logic on sky130hd
# -----------------------------------------------------------------------------

BIELEC_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
BIELEC_ROOT := $(abspath $(BIELEC_FLOW)/..)
BIELEC_LIB  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# -----------------------------------------------------------------------------
# Design
# -----------------------------------------------------------------------------

export DESIGN_NAME            = bielec_ctrl
export PLATFORM               = sky130hd
export VERILOG_FILES          = $(BIELEC_ROOT)/rtl/bielec_ctrl.sv
export SDC_FILE               = $(BIELEC_FLOW)/constraint.sdc
export PLATFORM_TCL           = $(BIELEC_FLOW)/timer.tcl

# The kit latches are read only under SYNTHESIS. ORFS passes that define to
# slang itself, and VERILOG_DEFINES names it for any frontend.
export SYNTH_HDL_FRONTEND     = slang
export VERILOG_DEFINES        = -D SYNTHESIS

# The flow hands ABC the SDC period as picoseconds, but sky130hd counts in ns.
export ABC_CLOCK_PERIOD_IN_PS = 100000

# -----------------------------------------------------------------------------
# Corners
# -----------------------------------------------------------------------------

export CORNERS                = slow fast
export SLOW_LIB_FILES         = $(BIELEC_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES         = $(BIELEC_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN      = 0.1

# -----------------------------------------------------------------------------
# Floorplan and placement
# -----------------------------------------------------------------------------

# The core is wide enough for both nets of the stock met4 and met5 grid
# (27 um pitch), and the die edge has room for the eight pins.
export DIE_AREA               = 0 0 60 60
export CORE_AREA              = 5.52 5.44 54.28 54.40
export PLACE_DENSITY          = 0.30

# buffer_ports would take the delay cell clkdlybuf4s15_1, which adds about
# half a nanosecond at every port, so the port buffer is named.
export BUFFER_PORTS_ARGS      = -buffer_cell sky130_fd_sc_hd__buf_2
