# Real-number model of the analog core with the conversion logic, built by Verilator

MODEL_MK := $(abspath $(lastword $(MAKEFILE_LIST)))
MODEL_ROOT := $(abspath $(dir $(MODEL_MK))..)
VERILATOR ?= verilator

MODEL_DIR := $(MODEL_ROOT)/build/model
MODEL_BIN := $(MODEL_DIR)/sar10_convert
MODEL_SOURCES := $(MODEL_ROOT)/rtl/sar10_ctrl.sv $(MODEL_ROOT)/model/sar10_model.sv $(MODEL_ROOT)/model/sar10_convert.sv

.PHONY: model model-clean

model: $(MODEL_BIN)

# -O2 and no -march: the binary must give the same codes on every host.
$(MODEL_BIN): $(MODEL_SOURCES) $(MODEL_MK)
	rm -rf $(MODEL_DIR)/work
	mkdir -p $(MODEL_DIR)/work
	$(VERILATOR) --binary --timing --timescale 1ns/1ps -Wall -Wno-DECLFILENAME -Wno-UNUSEDSIGNAL \
		--top-module sar10_convert --Mdir $(MODEL_DIR)/work -o sar10_convert \
		-CFLAGS -O2 $(MODEL_SOURCES) > $(MODEL_DIR)/verilator.log 2>&1 \
		|| { tail -n 30 $(MODEL_DIR)/verilator.log; exit 1; }
	cp $(MODEL_DIR)/work/sar10_convert $@

# the model benches and tests run the binary
signoff unit: model

model-clean:
	rm -rf $(MODEL_DIR)
