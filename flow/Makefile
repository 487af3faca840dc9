# ---------------------------------------------------------------------------------------------
# Makefile: pll_logic through the stock flow, then its timing
# ---------------------------------------------------------------------------------------------
include $(dir $(lastword $(MAKEFILE_LIST)))config.mk

ROOT := $(abspath $(FLOW_DIR)/..)
export WORK_HOME := $(abspath $(or $(SIGNOFF_DIR),$(ROOT)/build/flow))
export RESULTS_DIR := $(WORK_HOME)/results/$(PLATFORM)/$(DESIGN_NICKNAME)/base
ORFS := $(MAKE) --no-print-directory -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(FLOW_DIR)/config.mk WORK_HOME=$(WORK_HOME)

.PHONY: all route timing clean
all: route timing

route:
	$(ORFS) finish

# one corner a run, its Liberty alone
timing:
	@for corner in $(CORNERS); do \
	  CHECK_CORNER=$$corner openroad -no_init -no_splash -threads 1 -exit $(FLOW_DIR)/timing.tcl \
	    > $(WORK_HOME)/timing_$$corner.log 2>&1 \
	    || { tail -20 $(WORK_HOME)/timing_$$corner.log; echo "timing at $$corner failed"; exit 1; }; \
	done

clean:
	rm -rf $(WORK_HOME)/logs $(WORK_HOME)/objects $(WORK_HOME)/reports $(WORK_HOME)/results $(WORK_HOME)/timing_*.log
