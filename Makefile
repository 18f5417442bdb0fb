# horizon-rail build, tests and sign-off

PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/ldo.toml
export TMPDIR := /tmp

.PHONY: all test signoff startup-tt startup-cases block-benches pm-sweep bands crossings poles load-steps datasheet-curves clean

all: logic layout

include flow/logic.mk
include flow/layout.mk
include flow/layout_rules.mk
include flow/count_map.mk
include flow/ctrl_flow.mk

# unit tests and logic benches
test: logic
	$(PYTHON) -m pytest -q tests
	$(MAKE) --no-print-directory logic-test

# whole sign-off, every configuration
signoff: all
	$(SIGNOFF) run $(CONFIG)

# whole-circuit start-up at the typical corner
startup-tt: all
	$(SIGNOFF) sim $(CONFIG) startup --corner tt

# start-up cases beyond the specification's cold start, recorded
startup-cases: all
	$(PYTHON) scripts/startup_cases.py --out doc/results/startup_cases.csv -j 4

# block benches at every corner, recorded
block-benches: all
	$(PYTHON) scripts/block_benches.py --out doc/results/block_benches.csv -j 2

# phase margin against capacitance at one corner (make pm-sweep CORNER=ss_cold)
CORNER ?= tt
pm-sweep: all
	$(PYTHON) -m pip install -q matplotlib
	$(PYTHON) scripts/pm_sweep.py --config $(CONFIG) --corner $(CORNER) -j 3

# band table from the three corners' sweeps and the count map
bands:
	$(PYTHON) scripts/pm_sweep.py --bands doc/results/bands.csv

# loop parameters at each mode and load, for the notes on the band edges, recorded
poles: logic
	$(PYTHON) scripts/poles.py --out doc/results/poles.csv -j 1

# load steps in each mode at the smallest and largest capacitor it takes, at three corners, recorded
# MODE=1 (or a list such as 1,2) runs those modes again and keeps the other rows of the recorded table.
load-steps: all
	$(PYTHON) -m pip install -q matplotlib
	$(PYTHON) scripts/load_steps.py --out doc/results/load_steps.csv -j 3 $(if $(MODE),--mode $(MODE))

# datasheet curves of phase margin, supply rejection and start-up, recorded
# The 4.7 uF start-up panel takes the model's trace: MODEL_TRACE=build/model_records/startup_4u7_tt.txt after make model-startup.
datasheet-curves: all
	$(PYTHON) -m pip install -q matplotlib
	$(PYTHON) scripts/datasheet_curves.py -j 2 $(if $(MODEL_TRACE),--model-trace $(MODEL_TRACE))

# block benches at the crossings of the specification's ranges, recorded
crossings: all
	$(PYTHON) scripts/block_benches.py --crossings --out doc/results/crossings.csv -j 3

# the real-number model's 4.7 uF start-up under load at three corners, and its capacitor sweep at tt, recorded
.PHONY: model-startup model-sweep
model-startup: all
	$(PYTHON) -m pip install -q matplotlib
	$(PYTHON) scripts/model_records.py startup -j 2

model-sweep: all
	$(PYTHON) scripts/model_records.py sweep -j 2

clean:
	rm -rf build

# supply rejection and phase margin with 20 mismatch seeds at ff_hot and ss_cold, recorded
.PHONY: mismatch-margins
mismatch-margins: all
	$(PYTHON) scripts/mismatch_margins.py --out doc/results/mismatch_margins.csv -j 4

# output shorts of 0.1 and 1 Ohm in each mode at the smallest and largest capacitor it takes, at three corners, recorded
.PHONY: shorts
shorts: all
	$(PYTHON) scripts/shorts.py --out doc/results/short_circuit.csv -j 3
