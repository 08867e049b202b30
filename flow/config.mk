# jb_ctrl through the kit's stock OpenROAD flow (ORFS, platform sky130hd).
# Run by flow/run.sh as: make -f $FLOW_HOME/Makefile DESIGN_CONFIG=<this file>
# in build/flow (the work dir stays outside the source tree).

# The project root, two levels up from this file (flow/config.mk).
JB_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)

export DESIGN_NAME     = jb_ctrl
export DESIGN_NICKNAME = jb_ctrl
export PLATFORM        = sky130hd

export VERILOG_FILES = $(JB_ROOT)/logic/jb_ctrl.sv
export SDC_FILE      = $(JB_ROOT)/flow/constraint.sdc

# Timed and repaired at the slow and the fast library corners together
# (synthesis keeps the platform's typical library, LIB_FILES).
JB_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(JB_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(JB_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Five cells: a fixed 50 um x 50 um die, wide enough for one met4 and one
# met5 strap of the platform's grid (pitch 27.1 um), at low utilisation.
export DIE_AREA      = 0 0 50 50
export CORE_AREA     = 5.52 5.44 44.62 43.52
export PLACE_DENSITY = 0.30

# The flow buffers every port; a plain kit buffer, not the delay cell
# (clkdlybuf4s15) that it otherwise picks, which would add 0.4 ns to GCLK.
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2

# jb_ctrl's delay cell on EN is a buffer to the flow; keep it (flow/dont_touch.tcl).
export POST_SYNTH_TCL = $(JB_ROOT)/flow/dont_touch.tcl

# The only seed of the flow, fixed.
export OR_SEED = 1
