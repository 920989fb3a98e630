# ------------------------------------------------------------------------------------------------------------------
# config.mk   yl_ctrl on the stock flow, sky130hd
# ------------------------------------------------------------------------------------------------------------------
# yl_ctrl through OpenROAD-flow-scripts' stock flow on sky130hd (flow/run.sh sets ROOT, RTL_FILES, TOP, TOP_PARAMS,
# NUM_CORES and WORK_HOME, and calls $FLOW_HOME's Makefile with DESIGN_CONFIG pointing here). Nothing of ORFS is
# copied: the platform, scripts and Liberty are read where they are installed.
export DESIGN_NAME     = $(TOP)
export DESIGN_NICKNAME = $(TOP)
export PLATFORM        = sky130hd

# the RTL: every file that run.sh lists (rtl/*.sv), read at once by the slang front end built into Yosys
export VERILOG_FILES      = $(RTL_FILES)
export SYNTH_HDL_FRONTEND = slang
export VERILOG_TOP_PARAMS = $(TOP_PARAMS)
# -noabc: no generic ABC pass inside `synth`; the flow's own ABC mapping with its speed script still runs after the
# adders are mapped, so the Kogge-Stone adders keep their structure (fast adders on sky130hd)
export SYNTH_ARGS         = -noabc

export SDC_FILE = $(ROOT)/flow/constraint.sdc

# Two timing corners, each repaired by the flow (setup at slow, hold at fast and slow). The kit's own Liberty:
# ss_100C_1v60 and ff_n40C_1v95 are the extremes of sky130_fd_sc_hd (the slowest and fastest views the kit has).
# Synthesis maps at the platform's typical view (LIB_FILES, tt_025C_1v80).
SC_HD_LIB            = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SC_HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SC_HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# the repair aims 0.1 ns past zero hold slack, so that the routed wires that detailed routing adds after the last
# repair do not take a hold end below zero; setup is repaired to zero (the derate in the SDC is the margin)
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0

# a small block: 40 % of the core in cells leaves the router room at the stock density
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60
# One site (0.46 um) kept free on each side of every cell, in global and detailed placement. Unpadded, the first
# detailed routing pass left 4,854 violations (2,535 met1 shorts by the access vias of abutting cells' li1 pins) and
# each pass cost about 10 CPU-minutes; pin access took 9.3 CPU-minutes in global routing and again in detailed
# routing. Padded: 3,619 violations, 5.6 CPU-minutes a pass, pin access 2.6 CPU-minutes.
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# global routing's layers: the platform's, with more of met1 held back for pin access (flow/fastroute.tcl)
export FASTROUTE_TCL = $(ROOT)/flow/fastroute.tcl
