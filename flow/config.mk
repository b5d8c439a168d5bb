# dq_logic on sky130hd

export DESIGN_NAME = dq_logic
export DESIGN_NICKNAME = dq_logic
export PLATFORM = sky130hd

export VERILOG_FILES = $(addprefix $(DQ_ROOT)/rtl/,sync2.sv prbs31_gen.sv prbs31_chk.sv tx_gear.sv \
  rx_fifo.sv rx_gear.sv eyescan.sv bringup.sv zq_update.sv regs.sv dq_logic.sv)
export VERILOG_INCLUDE_DIRS = $(DQ_ROOT)/rtl
export SYNTH_HDL_FRONTEND = slang

# constraints, under a name of our own because SDC_FILE is unset after the tree is built
export DQ_SDC = $(DQ_ROOT)/flow/constraint.sdc
export SDC_FILE = $(DQ_SDC)

# repair and sign off at the kit's slow and fast Liberty corners
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.05

# square core at 40% utilisation
# A smaller core carries fewer tap cells, which the detailed router's pin access visits three
# times, and shorter wires.
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.55

# timing repair after the tree, in our own hook with the SDC sourced again
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(DQ_ROOT)/flow/post_cts.tcl

export TNS_END_PERCENT = 100

# no stage reports, because the figures come from the run script's own timing at each corner
export SKIP_REPORT_METRICS = 1

# antenna repair after global routing, with a margin, in place of the stock repair without one
# The stock passes after detailed routing stay. A cap of one pass saves nothing in a run that
# one pass clears, and left a net over the ratio in a run that needed two.
export SKIP_ANTENNA_REPAIR = 1
export MAX_REPAIR_ANTENNAS_ITER_GRT = 5
export DQ_ANTENNA_RATIO_MARGIN = 15
export POST_GLOBAL_ROUTE_TCL = $(DQ_ROOT)/flow/antenna.tcl

# tie cell padding at every legalisation
export PRE_DETAIL_PLACE_TCL = $(DQ_ROOT)/flow/padding.tcl
export PRE_CTS_TCL = $(DQ_ROOT)/flow/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(DQ_ROOT)/flow/padding.tcl
