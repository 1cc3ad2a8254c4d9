PYTHON := .venv/bin/python
CONFIG := signoff/ikawaketherm.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt
TEMP ?=

.PHONY: setup cosim typ wake step-study pytest test clean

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

# MAIN JOBS
typ: setup cosim
	signoff sim $(CONFIG) convert --corner tt

wake: setup
	signoff sim $(CONFIG) wake --corner $(CORNER) $(if $(TEMP),--at temp=$(TEMP))

# ACCURACY OF THE TIME STEP
step-study: setup
	mkdir -p build/step_study
	$(PYTHON) tools/step_study.py build/step_study > build/step_study/table.rst
	cat build/step_study/table.rst

pytest: setup
	$(PYTHON) -m pytest -q tests

test: pytest cosim
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done

clean:
	rm -rf build
