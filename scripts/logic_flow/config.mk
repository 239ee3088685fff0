logic_flow_dir := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
logic_flow_lib := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = controller
export PLATFORM = sky130hd

# every source in rtl/, read by slang, since the default reader takes no SystemVerilog ports by name
export VERILOG_FILES = $(sort $(wildcard $(logic_flow_dir)/../../rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(logic_flow_dir)/controller.sdc

export CORE_UTILIZATION = 20

export CORNERS = slow fast
export SLOW_LIB_FILES = $(logic_flow_lib)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(logic_flow_lib)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

export NUM_CORES = 2
export OR_SEED = 1

# Left to itself the tree builder pads the latch's branch of scan_load with 26 clkbuf_16 to
# match the gated branch, which no check of this block needs.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -no_insertion_delay
