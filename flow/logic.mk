# Start-up logic build and tests

LOGIC_BUILD := build/logic
LOGIC_CELLS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
LOGIC_MODELS := $(LOGIC_CELLS)/verilog/sg13g2_stdcell.v $(LOGIC_CELLS)/verilog/sg13g2_udp.v
LOGIC_IVERILOG := iverilog -g2012 -Wno-timescale
LOGIC_PYTHON ?= python3
NGSPICE_LIB := $(abspath $(dir $(shell command -v ngspice))../lib/ngspice)

.PHONY: logic logic-test logic-bench logic-reset logic-netlist-test logic-rows

logic: $(LOGIC_BUILD)/ldo_ctrl.spice $(LOGIC_BUILD)/ldo_ctrl_cosim.vvp $(LOGIC_BUILD)/libvvp.so $(LOGIC_BUILD)/mode_bounds.spice

# Mode boundaries in capacitance for the benches, from the thresholds in the RTL
$(LOGIC_BUILD)/mode_bounds.spice: rtl/ldo_ctrl.sv scripts/mode_bounds.py
	$(LOGIC_PYTHON) scripts/mode_bounds.py --rtl rtl/ldo_ctrl.sv --out $@

$(LOGIC_BUILD)/ldo_ctrl.json $(LOGIC_BUILD)/ldo_ctrl.v: rtl/ldo_ctrl.sv flow/synth.tcl
	@mkdir -p $(LOGIC_BUILD)
	@echo "logic: synthesising rtl/ldo_ctrl.sv"
	TMPDIR=/tmp yosys -q -l $(LOGIC_BUILD)/synth.log -c flow/synth.tcl

$(LOGIC_BUILD)/ldo_ctrl.spice: $(LOGIC_BUILD)/ldo_ctrl.json scripts/spice_netlist.py
	$(LOGIC_PYTHON) scripts/spice_netlist.py $< $@ --stdcells $(LOGIC_BUILD)/stdcells.spice --wire-cap 2f

# Co-simulation image of the gate-level netlist for d_cosim
# Verilog 2005, so that Icarus adds no $$unit scope that the ivlng shim would take for the top.
$(LOGIC_BUILD)/ldo_ctrl_cosim.vvp: $(LOGIC_BUILD)/ldo_ctrl.v benches/lib/ldo_ctrl_cosim.v
	@rm -f $@
	iverilog -g2005 -o $@ -s ldo_ctrl_cosim $^ $(LOGIC_MODELS) 2>&1 | { grep -v "sorry: ifnone" || true; }
	@test -f $@

# Link the Icarus runtime that ngspice's ivlng shim loads
$(LOGIC_BUILD)/libvvp.so:
	@mkdir -p $(LOGIC_BUILD)
	@test -f $(NGSPICE_LIB)/libvvp.so || { echo "logic: no libvvp.so beside ngspice in $(NGSPICE_LIB)"; exit 1; }
	ln -sf $(NGSPICE_LIB)/libvvp.so $@

# Filter the kit models' unsupported specify paths out of the compiler's output
# Each image is removed first, because the filter hides the compiler's exit code and only the
# image's presence shows that it compiled.
$(LOGIC_BUILD)/%_rtl.vvp: tests/logic/%.sv rtl/ldo_ctrl.sv
	@mkdir -p $(LOGIC_BUILD)
	@rm -f $@
	$(LOGIC_IVERILOG) -o $@ -s $* rtl/ldo_ctrl.sv $< $(LOGIC_MODELS) 2>&1 | { grep -v "sorry: ifnone" || true; }
	@test -f $@

$(LOGIC_BUILD)/%_gate.vvp: tests/logic/%.sv $(LOGIC_BUILD)/ldo_ctrl.v
	@rm -f $@
	$(LOGIC_IVERILOG) -o $@ -s $* $(LOGIC_BUILD)/ldo_ctrl.v $< $(LOGIC_MODELS) 2>&1 | { grep -v "sorry: ifnone" || true; }
	@test -f $@

# The state machine's bench runs around the analog core's real-number model, with parameters from
# scripts/model_bench.py at tt, so it is given the tt supply, reference and source resistance.
CORE_MODEL := model/ldo_model.sv
CORE_ARGS := +params=tests/cases/model_params_tt.txt +vdd=1.2 +vref=0.7 +supply_r=0.5
BENCH_ARGS := +cases=tests/cases/ctrl_cases.txt $(CORE_ARGS)

$(LOGIC_BUILD)/tb_ldo_ctrl_rtl.vvp: tests/logic/tb_ldo_ctrl.sv rtl/ldo_ctrl.sv $(CORE_MODEL)
	@mkdir -p $(LOGIC_BUILD)
	@rm -f $@
	$(LOGIC_IVERILOG) -o $@ -s tb_ldo_ctrl rtl/ldo_ctrl.sv $(CORE_MODEL) $< $(LOGIC_MODELS) 2>&1 | { grep -v "sorry: ifnone" || true; }
	@test -f $@

$(LOGIC_BUILD)/tb_ldo_ctrl_gate.vvp: tests/logic/tb_ldo_ctrl.sv $(LOGIC_BUILD)/ldo_ctrl.v $(CORE_MODEL)
	@rm -f $@
	$(LOGIC_IVERILOG) -o $@ -s tb_ldo_ctrl $(LOGIC_BUILD)/ldo_ctrl.v $(CORE_MODEL) $< $(LOGIC_MODELS) 2>&1 | { grep -v "sorry: ifnone" || true; }
	@test -f $@

logic-bench: $(LOGIC_BUILD)/tb_ldo_ctrl_rtl.vvp
	vvp -n $< $(BENCH_ARGS) | tee $(LOGIC_BUILD)/bench_rtl.log
	@grep -q "^misses = 0$$" $(LOGIC_BUILD)/bench_rtl.log
	@grep -q "^[0-9]* passed, 0 failed$$" $(LOGIC_BUILD)/bench_rtl.log

logic-reset: $(LOGIC_BUILD)/tb_ldo_ctrl_reset_rtl.vvp
	vvp -n $< | tee $(LOGIC_BUILD)/reset_rtl.log
	@grep -q "^unknown_outputs = 0$$" $(LOGIC_BUILD)/reset_rtl.log

logic-netlist-test:
	$(LOGIC_PYTHON) -m pytest -q -p no:cacheprovider tests/logic/test_spice_netlist.py

logic-test: logic logic-netlist-test logic-bench logic-reset $(LOGIC_BUILD)/tb_ldo_ctrl_gate.vvp $(LOGIC_BUILD)/tb_ldo_ctrl_reset_gate.vvp
	@echo "logic-test: gate-level netlist"
	vvp -n $(LOGIC_BUILD)/tb_ldo_ctrl_gate.vvp $(BENCH_ARGS) | tee $(LOGIC_BUILD)/bench_gate.log
	vvp -n $(LOGIC_BUILD)/tb_ldo_ctrl_reset_gate.vvp | tee $(LOGIC_BUILD)/reset_gate.log
	@grep -q "^misses = 0$$" $(LOGIC_BUILD)/bench_gate.log
	@grep -q "^[0-9]* passed, 0 failed$$" $(LOGIC_BUILD)/bench_gate.log
	@grep -q "^unknown_outputs = 0$$" $(LOGIC_BUILD)/reset_gate.log
	@echo "logic-test: all passed"

# Print the logic figures for sign-off
# A miss is printed as a figure, not turned into an error, so that the row reports it. Only a run that
# cannot start or finish makes the target fail.
logic-rows: $(LOGIC_BUILD)/tb_ldo_ctrl_rtl.vvp $(LOGIC_BUILD)/tb_ldo_ctrl_reset_rtl.vvp
	@vvp -n $(LOGIC_BUILD)/tb_ldo_ctrl_rtl.vvp $(BENCH_ARGS) > $(LOGIC_BUILD)/rows_bench.log
	@vvp -n $(LOGIC_BUILD)/tb_ldo_ctrl_reset_rtl.vvp > $(LOGIC_BUILD)/rows_reset.log
	@grep "^misses = [0-9]*$$" $(LOGIC_BUILD)/rows_bench.log
	@grep "^unknown_outputs = [0-9]*$$" $(LOGIC_BUILD)/rows_reset.log
