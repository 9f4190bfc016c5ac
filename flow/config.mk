export DESIGN_NAME = lamqr_seq
export PLATFORM    = sky130hd

FLOW_SOURCE := $(abspath $(dir $(DESIGN_CONFIG)))

export VERILOG_FILES = $(FLOW_SOURCE)/../rtl/lamqr_seq.sv
export SDC_FILE      = $(FLOW_SOURCE)/lamqr_seq.sdc
export SYNTH_HDL_FRONTEND = slang

# about 370 cells in a 7400 um2 core
export CORE_UTILIZATION = 45
export PLACE_DENSITY    = 0.75

# the kit's corners beyond the rail's 1.71 to 1.89 V and -40 to 85 C
LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# The slow corner's paths from the synchronised gray count to the state end close to the period.
# The kit's half-adder cells are slower there than the xor gates they replace, and every endpoint
# is repaired after global route, against a 0.2 ns margin, without the long last-gasp pass.
export ADDER_MAP_FILE :=
export SETUP_SLACK_MARGIN = 0.2
export TNS_END_PERCENT    = 100
export SKIP_LAST_GASP     = 1
