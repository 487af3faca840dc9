# ---------------------------------------------------------------------------------------------
# config.mk: pll_logic on sky130hd
# ---------------------------------------------------------------------------------------------
FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
RTL_DIR  := $(abspath $(FLOW_DIR)/../rtl)
LIB_DIR  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME     = pll_logic
export DESIGN_NICKNAME = pll_logic
export PLATFORM        = sky130hd

# sources
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(addprefix $(RTL_DIR)/, pll_sync.sv pll_rstsync.sv pll_regs.sv \
  pll_window.sv pll_count.sv pll_watchdog.sv pll_search.sv pll_lockdet.sv pll_track.sv \
  pll_seq.sv pll_ctrl.sv fbdiv.sv pll_logic.sv)
export SDC_FILE = $(FLOW_DIR)/pll_logic.sdc
# abc maps on the typical view: div8's 4.3 ns over the slow view's 1.7 times its delays
export ABC_CLOCK_PERIOD_IN_PS = 2500
# abc's own adders: the kit's half-adder chain was the slow view's longest div8 path
export ADDER_MAP_FILE :=

# The kit has no view at 1.71 V: the slow corner takes 1.60 V, and its cold view, which is the
# slower of the two (temperature inversion).
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES  = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan
export CORE_UTILIZATION = 25
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.45

# repair
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.3
export TNS_END_PERCENT    = 100

# two threads at most beside the other benches
export NUM_CORES = 2
