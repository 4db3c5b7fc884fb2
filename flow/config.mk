# thermo_ctrl on sky130hd for the stock flow. WORK_HOME, NUM_CORES and
# PROJECT_ROOT come from tcl/make/flow.tcl on the make command line.
export DESIGN_NAME = thermo_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/thermo_ctrl.sv
export SDC_FILE = $(PROJECT_ROOT)/flow/thermo_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# Timing corners
# The kit has no Liberty at 1.62 V, 1.98 V or -20 C. The slow corner is
# ss_n40C_1v60 (1.60 V, -40 C), below our 1.62 V, so it is pessimistic for
# setup. The fast corner is ff_n40C_1v95 (1.95 V, -40 C), just under our
# 1.98 V, so it is slightly optimistic for hold. At both supplies -40 C gave
# longer paths and less hold slack than the kit's 100 C library.
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
# The die follows the cell count through the utilization, never a fixed size.
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.6

# Clock tree of small buffers only, because a tree of clkbuf_16 cells alone
# draws about 1.4 uA at 1 MHz. The tree builder's dummy loads (up to a
# bufinv_16 on a leaf net) only balance skew, which a 1 us period does not
# need, so they are left out, and CTS_ARGS then has to repeat the stock ones.
export CTS_BUF_LIST = sky130_fd_sc_hd__clkbuf_2 sky130_fd_sc_hd__clkbuf_4
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -dont_use_dummy_load -buf_list {$(CTS_BUF_LIST)}
