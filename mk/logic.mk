# Conversion logic: its bench around the model and its run through the stock ORFS flow

PYTHON ?= python3

.PHONY: logic-bench logic-flow

# Both build from source into build/ on every call
logic-bench:
	$(PYTHON) tools/logic_bench.py

logic-flow:
	$(PYTHON) tools/logic_flow.py
