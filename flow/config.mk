# ------------------------------------------------------------------------------
# config.mk : OpenROAD flow settings of the decoder
# ------------------------------------------------------------------------------

PROJECT_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
KIT_LIB      := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME        = hohen_steer_decoder
export DESIGN_NICKNAME    = hohen_steer_decoder
export PLATFORM           = sky130hd

export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/hohen_steer_decoder.sv
export SYNTH_HDL_FRONTEND = slang

# ABC maps at the typical corner. The outputs have about 4 ns of the half
# cycle at the slow corner, not the clock's 20 ns period.
export ABC_CLOCK_PERIOD_IN_PS = 2000

# The kit's half adders in the pattern sum were the slowest stage of the
# output path.
export ADDER_MAP_FILE :=
export SDC_FILE           = $(PROJECT_ROOT)/flow/hohen_steer_decoder.sdc
export DECODER_SDC        = $(SDC_FILE)

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES     = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.2

# ------------------------------------------------------------------------------
# Floorplan and repair
# ------------------------------------------------------------------------------

# Wide enough for 128 control pins on each long edge at two tracks apart
export DIE_AREA           = 0 0 150 80
export CORE_AREA          = 10 10 140 70
export PLACE_DENSITY      = 0.5
export IO_CONSTRAINTS     = $(PROJECT_ROOT)/flow/io_pins.tcl

# Left to itself, buffer_ports picked the delay buffer clkdlybuf4s15_1 for
# every port, and the footprint rule then kept it from being sized out.
export BUFFER_PORTS_ARGS  = -buffer_cell sky130_fd_sc_hd__buf_4

export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL       = $(PROJECT_ROOT)/flow/post_cts.tcl

# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

export NUM_CORES          = 2
export OR_SEED            = 1
