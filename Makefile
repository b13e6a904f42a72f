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

# the sizing of each kit and of the SKY130 target cases below on one core, three times, each run just after
# a fixed Python loop on the same core, whose time gives the speed of the machine at that moment; each time
# is printed beside its ratio to that loop's
SPEED_LOOP = sum(k * k for k in range(10 ** 7))

# target cases as NAME:STATUS, the exit status that the sizing must give. unreachable is refused (status 1),
# and high_gain asks 10 dB of gain margin, which the search meets with longer groups
SPEED_CASES = unreachable:1 high_gain:0

# one timed run: $(1) its name and folder under build/speed, $(2) the options of sculpin size, $(3) its status
define SPEED_RUN
/usr/bin/time -f %e -o build/speed/loop.s taskset -c 0 $(PYTHON) -c "$(SPEED_LOOP)" || exit 1; \
/usr/bin/time -q -f %e -o build/speed/$(1).s taskset -c 0 $(SCULPIN) size $(2) --out build/speed/$(1) > /dev/null; \
status=$$?; [ $$status = $(3) ] || { echo "size $(1) exited with $$status, not $(3)"; exit 1; }; \
awk -v name=$(1) -v loop=$$(cat build/speed/loop.s) \
	'{ printf "size %s %.2f s, %.2f loops of %.2f s\n", name, $$1, $$1 / loop, loop }' build/speed/$(1).s
endef

speed: setup tables
	@mkdir -p build/speed
	for run in 1 2 3; do \
		for kit in $(SIZING_KITS); do \
			$(call SPEED_RUN,$$kit,--kit $$kit,0) || exit 1; \
		done; \
		for item in $(SPEED_CASES); do \
			name=$${item%:*}; \
			$(call SPEED_RUN,$$name,--kit sky130 --targets tests/cases/targets/$$name.toml,$${item#*:}) || exit 1; \
		done; \
	done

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
