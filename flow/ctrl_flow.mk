# Start-up controller through the stock ORFS flow

CTRL_FLOW_RESULTS := build/flow/results/ihp-sg13g2/ldo_ctrl/base
CTRL_FLOW_GDS := $(CTRL_FLOW_RESULTS)/6_final.gds

.PHONY: flow-rows flow-image flow-gate-test

# Print the flow's slack and violation rows
flow-rows:
	@bash flow/ctrl_flow.sh

$(CTRL_FLOW_GDS):
	bash flow/ctrl_flow.sh

# Picture of the routed block in doc
flow-image: $(CTRL_FLOW_GDS)
	$(KLAYOUT_PYTHON) flow/ctrl/layout_png.py $(CTRL_FLOW_GDS) doc/layout_ldo_ctrl.png

# Run the logic benches on the routed netlist
flow-gate-test: $(CTRL_FLOW_GDS)
	@rm -f build/flow/bench_routed.vvp build/flow/reset_routed.vvp
	$(LOGIC_IVERILOG) -o build/flow/bench_routed.vvp -s tb_ldo_ctrl $(CTRL_FLOW_RESULTS)/6_final.v tests/logic/tb_ldo_ctrl.sv $(LOGIC_MODELS) 2>&1 | { grep -v "sorry: ifnone" || true; }
	$(LOGIC_IVERILOG) -o build/flow/reset_routed.vvp -s tb_ldo_ctrl_reset $(CTRL_FLOW_RESULTS)/6_final.v tests/logic/tb_ldo_ctrl_reset.sv $(LOGIC_MODELS) 2>&1 | { grep -v "sorry: ifnone" || true; }
	vvp -n build/flow/bench_routed.vvp +cases=tests/cases/ctrl_cases.txt | tee build/flow/bench_routed.log
	vvp -n build/flow/reset_routed.vvp | tee build/flow/reset_routed.log
	@grep -q "^misses = 0$$" build/flow/bench_routed.log
	@grep -q "^[0-9]* passed, 0 failed$$" build/flow/bench_routed.log
	@grep -q "^unknown_outputs = 0$$" build/flow/reset_routed.log
	@echo "flow-gate-test: all passed"
