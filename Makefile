CONFIG := signoff/esd_clamp.toml
CORE_CONFIG := signoff/shunt_core.toml
LEAF_CONFIGS := signoff/rc_detect.toml signoff/driver.toml signoff/bias_caps.toml signoff/level_shift.toml signoff/status_sense.toml
CORNER ?= tt
PYTHON ?= python3

RTL := rtl/clamp_selftest.sv
COSIM := build/rtl/clamp_selftest.vvp

.PHONY: all cells rtl sim unit test bench layout crossings low_rc restrike_sweep bottom_sweep schematic datasheet flow selftest_gates clean

all: cells rtl layout

# the core's schematic, one instance a finger, from the stack's sizes
cells: cells/shunt_core.spice

cells/shunt_core.spice: cells/stack_sizes.spice cells/stack.py
	$(PYTHON) cells/stack.py

rtl: $(COSIM)

$(COSIM): $(RTL)
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $(RTL)

# strike at the typical corner
sim: BENCH = strike
sim: bench

# one bench at one corner: make bench BENCH=leak CORNER=ff_hot
bench: rtl layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# every drawn leaf: build/gds/CELL.gds and doc/CELL_layout.png
LAYOUT_SCRIPTS := $(filter-out layout/sky130.py,$(wildcard layout/*.py))
layout:
	for script in $(LAYOUT_SCRIPTS); do $${PYTHON_EXE:-python3} $$script || exit 1; done

unit:
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py'

# every configuration runs whole, even when one fails
test: rtl unit layout
	status=0; \
	signoff run $(CORE_CONFIG) || status=$$?; \
	for config in $(LEAF_CONFIGS); do signoff run $$config || status=$$?; done; \
	signoff run $(CONFIG) || status=$$?; \
	echo "Pending (signoff/pending):"; cat signoff/pending; \
	exit $$status

# corner crossings, outside CI; the table in doc/corner_crossings.rst comes from this run
CROSSINGS := ss_hot ff_cold ff_hot_low_rail ss_cold_high_rc ff_hot_low_rc tt_low_rc tt_high_rc
CROSSING_BENCHES := rc_detect rc_detect_ramp rc_detect_inject driver driver_strike \
	shunt_bias shunt_leak bias_caps_strike level_shift level_shift_pulldown \
	status_sense status_sense_dead_rail strike powered_hold ramp
crossings: rtl layout
	for corner in $(CROSSINGS); do \
		signoff sim benches/crossings.toml $(CROSSING_BENCHES) --corner $$corner --samples 0 \
			--out build/signoff/crossings/$$corner > build/signoff/crossings_$$corner.log 2>&1 || exit 1; \
	done

# silicon's detector RC when hot: every res_xhigh_po of rc_detect at 0.86 of its length, outside CI
low_rc: rtl layout
	mkdir -p build/low_rc
	sed '/res_xhigh_po/ s/ l=34$$/ l=29.24/' cells/rc_detect.spice > build/low_rc/rc_detect.spice
	test $$(grep -c res_xhigh_po cells/rc_detect.spice) -eq $$(grep -c 'l=29.24$$' build/low_rc/rc_detect.spice)
	signoff sim benches/low_rc.toml strike --corner ff_hot_low_rc --out build/signoff/low_rc

# dense sweep of second-strike gaps on both feeds, outside CI (about 10 minutes on 2 cores);
# doc/restrike_sweep.rst comes from this run. Among the tt cases the guard is worst at 3.6 V, -20 C.
restrike_sweep: layout
	signoff sim $(CONFIG) restrike_sweep --corner tt --samples 0 --at vdd=3.6 --at temp=-20 --at coin=0,1 \
		-j 2 --out build/signoff/restrike_sweep
	$(PYTHON) benches/restrike_sweep_table.py build/signoff/restrike_sweep doc/restrike_sweep.rst

# every row's bench on the schematics, for the datasheet's side-by-side columns, outside CI
ROW_BENCHES := strike ramp leak bias startup selftest gidl recovery powered powered_hold baseline kit_idle \
	status_sense_dead_rail status_sense_stack model
schematic: rtl layout
	signoff sim $(CONFIG) $(ROW_BENCHES) --schematic --out build/signoff/esd_clamp_schematic
	signoff sim $(CORE_CONFIG) core_bias --schematic --out build/signoff/shunt_core_schematic

# doc/datasheet_table.rst and doc/plots/ from the run folders of `make test` and `make schematic`;
# without the system's matplotlib, it is installed from PyPI into a venv under build/
DATASHEET_VENV := build/venv_datasheet
datasheet:
	set -e; \
	if /usr/bin/python3 -c 'import matplotlib' 2>/dev/null; then \
		python=/usr/bin/python3; \
	else \
		python=$(DATASHEET_VENV)/bin/python; \
		test -x $$python || /usr/bin/python3 -m venv $(DATASHEET_VENV); \
		$$python -c 'import matplotlib' 2>/dev/null || $$python -m pip install --quiet matplotlib; \
		$$python -c 'import matplotlib' || { echo "datasheet: no matplotlib in $(DATASHEET_VENV)" >&2; exit 1; }; \
	fi; \
	$$python doc/datasheet.py

# routed sequencer in build/flow, about 90 s
KIT_CELLS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
FLOW_RESULTS := build/flow/results/sky130hd/clamp_selftest/base
GATES := build/flow/clamp_selftest.spice
flow:
	flow/run_flow.sh build/flow

$(GATES): $(RTL) flow/config.mk flow/constraint.sdc flow/sta.tcl flow/netlist_to_spice.py
	flow/run_flow.sh build/flow
	$(PYTHON) flow/netlist_to_spice.py $(FLOW_RESULTS)/6_final.v $(KIT_CELLS) $@

# self-test on the routed gates at ss_cold, outside CI (about 10 minutes)
selftest_gates: layout $(GATES)
	signoff sim $(CONFIG) selftest_gates --corner ss_cold --at vdd=3.3 -j 2 --out build/signoff/selftest_gates

clean:
	rm -rf build

# bottom device sweep on the whole clamp's schematic, outside CI (about an hour on 6 cores);
# the table in the design notes ("Bottom device sweep") comes from this run
bottom_sweep: cells rtl
	$(PYTHON) benches/bottom_sweep.py -j 6
