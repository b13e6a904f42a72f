SHELL := /bin/bash
KIT ?= sky130
PYTHON ?= python3
SIGNOFF ?= signoff

# every step runs the package of this tree through python -m, so a planted fault in a copy builds
# that copy; netlist and layout skip the set-up step for the same reason
SCULPIN = $(PYTHON) -m sculpin

TABLE_KITS = sky130 sg13g2

.PHONY: all setup tables plots sizing speed netlist layout cell signoff rc tc cases test pytest

all: signoff

setup: build/setup.stamp

build/setup.stamp: pyproject.toml
	$(PYTHON) -m pip install --quiet -e ".[test]"
	@mkdir -p build && touch $@

# gm/ID and passive tables of both kits, rebuilt when the sweep code or the limits change
tables: $(TABLE_KITS:%=build/tables/%/index.json)

build/tables/%/index.json: build/setup.stamp sculpin/tables.py sculpin/passive.py sculpin/spice.py signoff/ota_%.limits.toml
	time $(SCULPIN) tables --kit $*

# the sizing result of each kit with a targets file; the committed designs/KIT/fdota.toml is compared
# with it by signoff's [[rebuilt]] entry
SIZING_KITS = sky130

sizing: $(SIZING_KITS:%=build/sizing/%/fdota.toml)

build/sizing/%/fdota.toml: build/tables/%/index.json designs/%/targets.toml sculpin/sizing.py sculpin/steps.py sculpin/search.py sculpin/predict.py sculpin/model.py sculpin/mismatch.py sculpin/lookup.py signoff/ota_%.limits.toml
	time $(SCULPIN) size --kit $* --verbose

# the sizing of each kit on one core, three times, each run beside a fixed Python loop on the same core,
# whose time gives the speed of the machine at that moment
SPEED_LOOP = sum(k * k for k in range(10 ** 7))
speed: setup tables
	for run in 1 2 3; do for kit in $(SIZING_KITS); do \
		/usr/bin/time -f "loop %e s" taskset -c 0 $(PYTHON) -c "$(SPEED_LOOP)" || exit 1; \
		/usr/bin/time -f "size $$kit %e s" taskset -c 0 $(SCULPIN) size --kit $$kit --out build/speed/$$kit > /dev/null || exit 1; \
	done; done

plots: tables
	for kit in $(TABLE_KITS); do $(SCULPIN) plot --kit $$kit --overview doc/gmid_$$kit.png || exit 1; done

netlist:
	time $(SCULPIN) netlist --kit $(KIT)

layout:
	time $(SCULPIN) layout --kit $(KIT)

cell: netlist layout

signoff: setup sizing cell
	time $(SIGNOFF) run signoff/ota_$(KIT).toml

# the worst combinations of the capacitance-only run, simulated with wire resistance extracted;
# signoff sim exits non-zero when a row is missed there
RC_CORNERS = ss,ff,fs
rc: setup cell
	time $(SIGNOFF) sim signoff/ota_$(KIT).toml ac cmfb dc startup -D parasitics=rc --corner $(RC_CORNERS) \
		--at temp=125 --at vdd=1.62,1.98 --samples 0 --out build/signoff/ota_$(KIT).rc

# ac, cmfb and dc at the hottest and coldest combinations with every res_xhigh_po body at the card's
# temperature coefficients, beside the flat bodies that ngspice simulates; build/tc/KIT/report.md holds
# every figure, and a missed row fails the target as it fails signoff sim
tc: setup cell
	time $(PYTHON) -m sculpin.tc --kit $(KIT) --jobs 4 --signoff $(SIGNOFF)

# every targets file of tests/cases/targets sized, proved and simulated on its schematic with its own load;
# build/cases/table.md lists each case against its bounds and aims. A missed row or a refusal is a result,
# and only a case that cannot be judged fails
cases: setup build/tables/$(KIT)/index.json
	time $(PYTHON) -m sculpin.cases --kit $(KIT) --jobs 4 --signoff $(SIGNOFF)

pytest: setup tables
	time $(PYTHON) -m pytest -q tests

test: pytest signoff rc tc
