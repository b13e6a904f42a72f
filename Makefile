SHELL := /bin/bash
KIT ?= sky130
PYTHON ?= python3
SIGNOFF ?= signoff

# every step runs the package of this tree through python -m, so a planted fault in a copy builds
# that copy; netlist and layout skip the set-up step for the same reason
SCULPIN = $(PYTHON) -m sculpin

.PHONY: all setup netlist layout cell signoff test pytest

all: signoff

setup: build/setup.stamp

build/setup.stamp: pyproject.toml
	$(PYTHON) -m pip install --quiet -e ".[test]"
	@mkdir -p build && touch $@

netlist:
	time $(SCULPIN) netlist --kit $(KIT)

layout:
	time $(SCULPIN) layout --kit $(KIT)

cell: netlist layout

signoff: setup cell
	time $(SIGNOFF) run signoff/ota_$(KIT).toml

pytest: setup
	time $(PYTHON) -m pytest -q tests

test: pytest signoff
