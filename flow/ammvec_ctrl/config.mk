# ammvec_ctrl on sky130_fd_sc_hd, for the stock OpenROAD-flow-scripts flow

FLOW_DESIGN_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
FLOW_RTL_DIR := $(abspath $(FLOW_DESIGN_DIR)/../../rtl)
export AMMVEC_CTRL_SDC := $(FLOW_DESIGN_DIR)/constraint.sdc
SC_HD_LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = ammvec_ctrl
export PLATFORM = sky130hd

# sources
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(FLOW_RTL_DIR)/ammvec_ctrl.sv
export VERILOG_INCLUDE_DIRS = $(FLOW_RTL_DIR)
export SDC_FILE = $(AMMVEC_CTRL_SDC)

# synthesis
# No adder map: extract_fa finds half adders in the decode table, and they are slow at the slow corner.
export ADDER_MAP_FILE :=
export ABC_CLOCK_PERIOD_IN_PS = 3000

# corners
# The kit's nearest views to 1.62 to 1.98 V and -40 to 85 C: the slow one is harsher than the
# specification, the fast one is 30 mV short of its highest supply.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SC_HD_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SC_HD_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan and placement
# The denser floorplan shortens the wires from the first register stage to the enables, which
# gives 0.1 ns more setup slack than 30 % and 0.55. At 50 % and 0.7 the CTS step's detailed
# placement fails.
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.65

# timing repair
# The CTS step keeps none of its own repair: post_cts.tcl sources the SDC again with the tree built,
# under a name of our own because SDC_FILE is unset by then.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DESIGN_DIR)/post_cts.tcl
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# threads
export NUM_CORES = 2
