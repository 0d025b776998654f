# ---------------------------------------------------------------------------
# Makefile  lane runs, tests and sign-off
# ---------------------------------------------------------------------------
PYTHON     := .venv/bin/python
PYTHON_EXE ?= /opt/eda/bin/python3
CORNER     ?= tt
WIRE       ?= 1
RATE       ?= 10
WEAK       ?= 80
SEED       ?= 1
BENCH      ?= clkbuf

.PHONY: lane check plots offset budget yield wireload logic check-model flow layout-plot testbench datasheet

.venv/ready: 
	python3 -m venv .venv
	.venv/bin/pip install --quiet numpy scipy matplotlib pytest cocotb==2.1.0
	touch $@

# transistor lane, two bursts
lane: .venv/ready
	$(PYTHON) -m hohen_burst.lane --corner $(CORNER) --wire $(WIRE) --weak $(WEAK) --rate $(RATE)

# one block testbench at a corner, for example make testbench BENCH=slicer CORNER=ss
testbench: .venv/ready
	$(PYTHON) -m hohen_burst.testbench $(BENCH) --corner $(CORNER)

# unit tests, then the whole sign-off. The faults check runs tests/test_phases.py itself, on the clean
# copy and on the planted one, so the test run here leaves out that 2.5 CPU minute deck.
check: .venv/ready
	.venv/bin/pytest -q tests --ignore=tests/test_phases.py
	signoff run signoff/hohen-burst.toml

# committed plots; the eyes come from two lane runs, by default those of make lane at tt and ss
LANE_TT ?= build/lane/tt-wire1-weak80
LANE_SS ?= build/lane/ss-wire1-weak80

plots: .venv/ready
	$(PYTHON) -m hohen_burst.channel --plot doc/plots/channel_loss.png --folder build/channel
	$(PYTHON) -m hohen_burst.plots --eye doc/plots/eye_tt.png --folder $(LANE_TT)
	$(PYTHON) -m hohen_burst.plots --eye doc/plots/eye_ss.png --folder $(LANE_SS)
	$(PYTHON) -m hohen_burst.modelplots --parameters tests/cases/model_tt.json
	$(PYTHON) -m hohen_burst.traceplot --output doc/plots/training_trace.png

# datasheet figures from a check's logs, for example make datasheet COMMIT=e089e18 CPU_MIN=143.1 WALL_MIN=39.0
SPEC ?= build/signoff/hohen-burst/spec

datasheet: .venv/ready
	$(PYTHON) -m hohen_burst.datasheet --spec $(SPEC) --commit $(COMMIT) --cpu-min $(CPU_MIN) --wall-min $(WALL_MIN)

# hb_ctrl around the lane model, and the reset test
logic: .venv/ready
	$(PYTHON) -m hohen_burst.logic

# hb_ctrl through the stock ORFS flow into build/flow, and its figures
flow: .venv/ready
	$(PYTHON) -m hohen_burst.flow

# routed layout of the last flow run, with KLayout's own Python
layout-plot:
	$(PYTHON_EXE) hohen_burst/layoutplot.py --folder build/flow --output doc/plots/layout.png

# model of a corner, parameters from its blocks
MODEL_FILE = build/blocks/$(CORNER)-wire$(WIRE)/model_$(CORNER).json

budget: .venv/ready
	$(PYTHON) -m hohen_burst.blocks --corner $(CORNER) --wire $(WIRE)
	$(PYTHON) -m hohen_burst.model budget $(MODEL_FILE)

yield: .venv/ready
	$(PYTHON) -m hohen_burst.blocks --corner $(CORNER) --wire $(WIRE)
	$(PYTHON) -m hohen_burst.model yield $(MODEL_FILE)

check-model: .venv/ready
	.venv/bin/pytest -q -p no:cacheprovider tests/test_model.py

# mismatch samples trimmed as hb_ctrl trims, one table line a sample
offset: .venv/ready
	$(PYTHON) -m hohen_burst.offset --corner $(CORNER) --wire $(WIRE) --seed $(SEED)

# lane, budget, detectors and subtractor with every wire load doubled, beside single loads
wireload: .venv/ready
	$(PYTHON) -m hohen_burst.wireload --corner $(CORNER)
