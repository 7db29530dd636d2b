# Must come before anything else: the folder of this file, while make is reading it.
MONTAIL_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME     = montail_ctrl
export DESIGN_NICKNAME = montail_ctrl
export PLATFORM        = sky130hd

# SYNTHESIS
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(sort $(wildcard $(MONTAIL_FLOW)/../rtl/*.sv))
export SDC_FILE           = $(MONTAIL_FLOW)/constraint.sdc

# Yosys's own abc pass in synth breaks up the adders that extract_fa maps later, so it is left out.
export SYNTH_ARGS = -noabc

# Pin access, most of the routing CPU, is paid once for each distinct cell. The complex AND-OR cells below
# served only a few gates each (about 1% of the area).
export DONT_USE_CELLS += $(addprefix sky130_fd_sc_hd__,a2111* o2111* a311* o311* a41* o41* a32* o32* a222* \
  nand4bb* nor4bb* and4bb* or4bb* mux4* a2bb2* o2bb2* a221o_* o221a_* a211o_* o211a_* a31o_* o31a_*)

# CORNERS
# The flow repairs both library corners at once, the same two that the bench times.
SKY130HD_LIBS = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIBS)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN AND PLACEMENT
# Two sites of padding on each side of every cell keep most cells apart, so pin access finds few patterns of
# abutting cells and the detailed router starts with fewer met1 shorts. Both steps take much of the CPU here.
export CORE_UTILIZATION                   = 30
export PLACE_DENSITY                      = 0.45
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 2
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 2

# TIMING REPAIR
# Repair after the tree is left to post_cts.tcl, which reads the constraints again with the tree built.
# SDC_FILE is no longer set in that step, so the path goes under a name of our own.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(MONTAIL_FLOW)/post_cts.tcl
export MONTAIL_SDC            = $(MONTAIL_FLOW)/constraint.sdc
export SETUP_SLACK_MARGIN     = 0.2
export HOLD_SLACK_MARGIN      = 0.1
export TNS_END_PERCENT        = 100

# ROUTING
# The timing repaired after the tree holds with margin, so the repair after global routing is left out.
export SKIP_INCREMENTAL_REPAIR = 1
export FASTROUTE_TCL           = $(MONTAIL_FLOW)/fastroute.tcl
export OR_SEED                 = 7

# One access point a pin is enough for cells kept apart, and takes the router's pin access from about 70 to 25
# CPU seconds.
export DETAILED_ROUTE_ARGS = -or_seed $(OR_SEED) -droute_end_iter 64 -verbose 1 -drc_report_iter_step 5 \
  -min_access_points 1
