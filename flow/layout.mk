# Layout of the core analog blocks

KLAYOUT_PYTHON ?= $(PYTHON_EXE)
LAYOUT_BLOCKS := ldo_erramp ldo_ffgm ldo_miller
LAYOUT_GDS := $(LAYOUT_BLOCKS:%=build/layout/%.gds)

.PHONY: layout layout-images

layout: $(LAYOUT_GDS)

# draw each block from its own netlist and the plan in the script
build/layout/%.gds: layout/draw_core.py circuits/%.spice
	@test -n "$(KLAYOUT_PYTHON)" || { echo "layout: PYTHON_EXE is not set; point it at a Python that imports klayout" >&2; exit 1; }
	$(KLAYOUT_PYTHON) layout/draw_core.py $* --out build/layout

# refresh the pictures in doc
layout-images: $(LAYOUT_GDS)
	$(KLAYOUT_PYTHON) layout/draw_core.py $(LAYOUT_BLOCKS) --out build/layout --png doc
