# Layout rule check of the drawn blocks

LAYOUT_RULES_BLOCKS := $(LAYOUT_BLOCKS)
LAYOUT_RULES_BUILD := build/layout_rules
LAYOUT_RULES_PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)

.PHONY: layout-rules

# check every block, then fail if any GDS was missing or any rule broken
layout-rules:
	@mkdir -p $(LAYOUT_RULES_BUILD)
	@status=0; \
	for block in $(LAYOUT_RULES_BLOCKS); do \
	  gds=build/layout/$$block.gds; \
	  report=$(LAYOUT_RULES_BUILD)/$$block.txt; \
	  if [ ! -f $$gds ]; then \
	    echo "layout-rules: $$gds is missing (make layout draws it)"; \
	    printf '%s\n' "Layout rules for $$block in $$gds" "error: $$gds is missing" "result: fail" > $$report; \
	    status=1; continue; \
	  fi; \
	  echo "layout-rules: $$block"; \
	  $(LAYOUT_RULES_PYTHON) scripts/layout_rules.py $$gds --top $$block --report $$report || status=1; \
	done; \
	exit $$status
