PYTHON := .venv/bin/python
CONFIG := signoff/ikawaketherm.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt
TEMP ?=

.PHONY: setup cosim layout extract typ wake step-study pytest test clean mismatch mismatch-static corners jitter datasheet logic model

# ENVIRONMENT
setup: .venv/ready

.venv/ready: requirements.txt
	python3 -m venv .venv
	$(PYTHON) -m pip install --no-cache-dir -q -r requirements.txt
	touch $@

# CONTROLLER FOR COSIMULATION
cosim: build/tfc_ctrl_cosim.vvp

build/tfc_ctrl_cosim.vvp: rtl/tfc_ctrl.sv bench/tfc_ctrl_cosim.sv
	mkdir -p build
	iverilog -g2012 -o $@ bench/tfc_ctrl_cosim.sv rtl/tfc_ctrl.sv

# DRAWN CORE
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout:
	mkdir -p build/layout
	rm -f build/layout/osc_core.gds
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/osc_core.tcl < /dev/null > build/layout/magic.log 2>&1
	test -s build/layout/osc_core.gds

extract: layout
	signoff extract signoff/osc_core.toml osc_core
	signoff sim signoff/osc_core.toml core --corner $(CORNER)

# MAIN JOBS
typ: setup cosim layout
	signoff sim $(CONFIG) convert --corner tt

wake: setup layout
	signoff sim $(CONFIG) wake --corner $(CORNER) $(if $(TEMP),--at temp=$(TEMP))

# CONTROLLER BENCH AND FLOW
logic: setup
	mkdir -p build/logic
	$(PYTHON) tools/logic_bench.py --work build/logic/bench > build/logic/bench.txt
	cat build/logic/bench.txt
	$(PYTHON) tools/flow.py --work build/logic/flow > build/logic/flow.txt
	cat build/logic/flow.txt
	$(PYTHON) tools/logic_record.py build/logic/bench.txt build/logic/flow.txt > build/logic/logic.rst
	mv build/logic/logic.rst doc/logic.rst

# ACCURACY OF THE TIME STEP
step-study: setup
	mkdir -p build/step_study
	$(PYTHON) tools/step_study.py build/step_study > build/step_study/table.rst
	cat build/step_study/table.rst

pytest: setup
	$(PYTHON) -m pytest -q tests

test: pytest cosim layout
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done

# OUTSIDE CI
mismatch: setup layout
	$(PYTHON) tools/mismatch.py --samples 30 --seed 2

corners: setup cosim layout
	$(PYTHON) tools/corners.py all

# The mismatch samples skip the transistor run through MODEL_SKIP_TRANSISTOR.
model: setup layout
	iverilog -g2012 -o build/model_convert.vvp bench/model_convert.sv model/tfc_model.sv rtl/tfc_ctrl.sv
	$(PYTHON) tools/model_record.py --jobs 3

mismatch-static: setup
	$(PYTHON) tools/mismatch_static.py --seeds 40

jitter: setup layout
	rm -rf build/jitter
	for corner in tt ss ff; do \
	  signoff sim $(CONFIG) jitter --corner $$corner --samples 0 -j 1 --out build/jitter/$$corner || exit 1; \
	done
	$(PYTHON) tools/jitter.py record build/jitter

# DATASHEET
datasheet: setup
	$(PYTHON) tools/datasheet.py

clean:
	rm -rf build
