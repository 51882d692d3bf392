# Drawn capacitor array: written under build/ and never committed

PYTHON_EXE ?= python3
LAYOUT_GDS := build/layout/sar10_caparray.gds

.PHONY: layout

# The script takes a second, so it always runs, and a planted fault in it always lands.
layout:
	$(PYTHON_EXE) layout/sar10_array.py $(LAYOUT_GDS)

# sign-off reads the drawn array
signoff: layout

# picture for the documents, committed
.PHONY: layout-png
layout-png: layout
	$(PYTHON_EXE) layout/sar10_array_png.py $(LAYOUT_GDS) doc/sar10_array_layout.png

# Two of the kit's rules (LU.b tie reach and wide-line spacing) measured by our own script, beside
# the kit's DRC deck that signoff runs. Any error stops make.
.PHONY: kit-rules
kit-rules: layout
	$(PYTHON_EXE) layout/kit_rules.py $(LAYOUT_GDS) > build/layout/kit_rules.txt
	cat build/layout/kit_rules.txt
	grep -qx "lu_b_far_um2 = 0" build/layout/kit_rules.txt
	grep -qx "wide_space_errors = 0" build/layout/kit_rules.txt
