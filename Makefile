# sar10 builds and benches
#
#   make convert VIN="0.05 0.5 0.95"   convert a few DC inputs on transistors at typical, print the codes
#   make test                          the unit tests, then the whole sign-off of both configurations
#   make layout                        draw the capacitor array (build/layout/sar10_caparray.gds)
#   make kit-rules                     LU.b and the wide-line spacing measured on it by our own script
#   make cosim                         the conversion logic as a d_cosim library for ngspice
#   make caparray                      type out spice/sar10_caparray.spice again
#   make bench BENCH=convert CORNER=tt_1p20V_25C   one bench at one corner, while designing

# The tests and the benches' Python import pytest and numpy, so both run from a virtual environment
# of the build, whose bin comes first on PATH for signoff's command benches too.
VENV := build/venv
PYTHON ?= $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
SIGNOFF ?= signoff
# At most four runs at once. On eight cores that share their caches a deck's CPU time grew from 33 s
# alone to 58 s with ten runs beside it, which would count against the CPU budget and not the design.
SIGNOFF_JOBS ?= $(shell n=$$(nproc); [ $$n -gt 4 ] && n=4; echo $$n)
CONFIG := signoff/sar10.toml
ARRAY_CONFIG := signoff/sar10_array.toml
VIN ?= 0.05 0.5 0.95
BENCH ?= convert
CORNER ?= tt_1p20V_25C

.PHONY: all convert test unit signoff caparray bench clean

all: cosim

$(VENV)/bin/python:
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check pytest==9.2.0 numpy==2.4.6

include mk/cosim.mk
include mk/layout.mk
include mk/crossings.mk
include mk/model.mk
include mk/logic.mk
include mk/datasheet.mk

convert: cosim layout $(VENV)/bin/python
	$(PYTHON) tools/convert.py $(VIN)

unit: cosim $(VENV)/bin/python
	$(PYTHON) -m pytest -q tests

# signoff compares the committed array with this fresh copy ([[rebuilt]] in signoff/sar10.toml).
build/caparray/sar10_caparray.spice: tools/write_caparray.py
	mkdir -p build/caparray
	$(PYTHON) tools/write_caparray.py $@

signoff: cosim build/caparray/sar10_caparray.spice $(VENV)/bin/python
	$(SIGNOFF) run -j $(SIGNOFF_JOBS) $(ARRAY_CONFIG)
	$(SIGNOFF) run -j $(SIGNOFF_JOBS) $(CONFIG)
	@echo "CPU of each bench in this run, from the times its runs printed:"
	$(PYTHON) tools/cpu_table.py build/signoff/sar10_array build/signoff/sar10
	@echo "signoff/pending, the open items:"
	@cat signoff/pending

test: unit kit-rules signoff

caparray:
	$(PYTHON) tools/write_caparray.py spice/sar10_caparray.spice

bench: cosim layout $(VENV)/bin/python
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

clean: cosim-clean
	rm -rf build
