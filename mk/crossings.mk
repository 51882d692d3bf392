# Each block's shortest bench at the crossings of the specification's ranges, outside CI

CROSSINGS_CONFIG := bench/crossings.toml
CROSSINGS_CORNERS := ss_1p08V_m20C ff_1p08V_85C ff_1p32V_85C_capwcs ss_1p08V_m20C_capbcs
CROSSINGS_BENCHES := comparator_delay comparator_noise topreset first_conversion
CROSSINGS_RUNS := build/crossings
PYTHON ?= python3
SIGNOFF ?= signoff

.PHONY: crossings

# signoff sim empties a bench's folder on every call, so each run's log is copied out at once
# (run.log of a deck, command.log of a command bench).
# A run that fails leaves its status behind, and tools/crossings.py reports it and fails.
crossings: cosim
	rm -rf $(CROSSINGS_RUNS)
	mkdir -p $(CROSSINGS_RUNS)
	for bench in $(CROSSINGS_BENCHES); do \
		for corner in $(CROSSINGS_CORNERS); do \
			run=$(CROSSINGS_RUNS)/$$bench.$$corner; \
			$(SIGNOFF) sim $(CROSSINGS_CONFIG) $$bench --corner $$corner > $$run.out 2>&1; \
			echo $$? > $$run.status; \
			folder=build/signoff/crossings.sim.$$bench/spec/$$bench/$$corner; \
			cp $$folder/run.log $$run.log 2>/dev/null || cp $$folder/command.log $$run.log 2>/dev/null || true; \
		done; \
	done
	$(PYTHON) tools/crossings.py --config $(CROSSINGS_CONFIG) --runs $(CROSSINGS_RUNS) \
		--benches $(CROSSINGS_BENCHES) --corners $(CROSSINGS_CORNERS) --output doc/crossings.md
