# Conversion logic as a d_cosim library for ngspice

COSIM_MK := $(abspath $(lastword $(MAKEFILE_LIST)))
ROOT ?= $(abspath $(dir $(COSIM_MK))..)
NGSPICE ?= ngspice

COSIM_DIR := $(ROOT)/build/cosim
COSIM_WORK := $(COSIM_DIR)/work
COSIM_LIB := $(COSIM_DIR)/sar10_ctrl_cosim.so
COSIM_TOP := sar10_ctrl_cosim
COSIM_RTL := $(ROOT)/rtl/sar10_ctrl.sv $(ROOT)/rtl/sar10_ctrl_cosim.sv

.PHONY: cosim cosim-clean

cosim: $(COSIM_LIB)

# Verilator's two-state flops start at zero, and a rst_n that is low from time zero never makes
# the falling edge of the asynchronous reset. --x-initial-edge lets the first evaluation see that
# edge, so the outputs take their reset state at once instead of at the first clk edge.
#
# vlnggen names its library after the first .v source and quits with status 0 whatever
# happens, so with .sv sources it writes ".so", which we rename, and we test for the file.
$(COSIM_LIB): $(COSIM_RTL) $(COSIM_MK)
	rm -rf $(COSIM_WORK)
	mkdir -p $(COSIM_WORK)
	cd $(COSIM_WORK) && $(NGSPICE) -- vlnggen --x-initial-edge --top-module $(COSIM_TOP) -Wall $(COSIM_RTL) \
		> vlnggen.log 2>&1 < /dev/null
	@test -f $(COSIM_WORK)/.so || { tail -n 30 $(COSIM_WORK)/vlnggen.log; \
		echo "cosim: vlnggen built no library"; exit 1; }
	mv $(COSIM_WORK)/.so $@

cosim-clean:
	rm -rf $(COSIM_DIR)
