PYTHON := .venv/bin/python
CONFIG := signoff/ikawaketherm.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt
TEMP ?=

.PHONY: setup cosim layout extract typ wake step-study pytest test clean mismatch mismatch-static corners model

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

clean:
	rm -rf build
