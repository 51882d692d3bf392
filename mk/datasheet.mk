# Plots of the datasheet, from the last `make test` and a sweep of the comparator's overdrive.
# Outside CI; the PNG files are committed with the run named in RUN.

PLOT_VENV := build/plot-venv
OVERDRIVES := 0.15m,0.2m,0.42m,1m,3m,10m,30m,100m
SWEEP_DIR := build/datasheet/decision_sweep
RUN ?= $(error name the run that made the sign-off folder, e.g. RUN="signoff run of commit abc1234")

.PHONY: datasheet-plots

$(PLOT_VENV)/bin/python:
	python3 -m venv $(PLOT_VENV)
	$(PLOT_VENV)/bin/pip install -q --disable-pip-version-check matplotlib==3.9.2

datasheet-plots: $(PLOT_VENV)/bin/python
	test -d build/signoff/sar10/spec/trim || { echo "datasheet-plots: run make test first"; exit 1; }
	rm -rf $(SWEEP_DIR)
	mkdir -p $(SWEEP_DIR)
	echo "row,where,value,unit,netlist" > $(SWEEP_DIR)/values.csv
	for corner in tt_1p20V_25C ss_1p08V_m20C ff_1p32V_85C; do \
		$(SIGNOFF) sim $(CONFIG) comparator_delay --corner $$corner --at overdrive=$(OVERDRIVES) > /dev/null || exit 1; \
		tail -n +2 build/signoff/sar10.sim.comparator_delay/spec/values.csv >> $(SWEEP_DIR)/values.csv; \
	done
	cd tools && ../$(PLOT_VENV)/bin/python datasheet_plots.py ../build/signoff/sar10/spec ../$(SWEEP_DIR) \
		../doc/plots --run "$(RUN)"
