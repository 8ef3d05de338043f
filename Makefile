CONFIG := signoff/esd_clamp.toml
CORNER ?= tt
PYTHON ?= python3

RTL := rtl/clamp_selftest.sv
COSIM := build/rtl/clamp_selftest.vvp

.PHONY: all rtl sim unit test bench clean

all: rtl

rtl: $(COSIM)

$(COSIM): $(RTL)
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $(RTL)

# strike at the typical corner
sim: BENCH = strike
sim: bench

# one bench at one corner: make bench BENCH=leak CORNER=ff_hot
bench: rtl
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

unit:
	$(PYTHON) tests/test_figures.py

test: rtl unit
	status=0; signoff run $(CONFIG) || status=$$?; \
	echo "Pending (signoff/pending):"; cat signoff/pending; \
	exit $$status

clean:
	rm -rf build
