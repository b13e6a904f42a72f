SHELL := /bin/bash
KIT ?= sky130
PYTHON ?= python3
SIGNOFF ?= signoff

# every step runs the package of this tree through python -m, so a planted fault in a copy builds
# that copy; netlist and layout skip the set-up step for the same reason
SCULPIN = $(PYTHON) -m sculpin

.PHONY: all setup netlist layout cell signoff rc test pytest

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

# the worst combinations of the capacitance-only run, simulated with wire resistance extracted;
# signoff sim exits non-zero when a row is missed there
RC_CORNERS = ss,ff,fs
rc: setup cell
	time $(SIGNOFF) sim signoff/ota_$(KIT).toml ac cmfb dc startup -D parasitics=rc --corner $(RC_CORNERS) \
		--at temp=125 --at vdd=1.62,1.98 --samples 0 --out build/signoff/ota_$(KIT).rc

pytest: setup
	time $(PYTHON) -m pytest -q tests

test: pytest signoff rc
