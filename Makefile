# sram16x16 build and sign-off

PYTHON ?= python3
# one run per core, and no more whole-macro runs (2.9 GB each) than the free memory holds
CORES := $(shell nproc)
BY_MEMORY := $(shell awk '/MemAvailable/ {print int(($$2 / 1048576 - 2) / 3)}' /proc/meminfo)
JOBS ?= $(shell echo $$(( $(CORES) < $(BY_MEMORY) ? $(CORES) : $(BY_MEMORY) )))

.PHONY: all build levels decks layout plot flow cases tables front crossings timing check signoff clean

all: build signoff

build: levels decks layout

levels:
	$(PYTHON) cells/make_levels.py

decks:
	$(PYTHON) benches/make_decks.py

layout:
	$(PYTHON) layout/draw.py

plot: layout
	$(PYTHON) layout/plot.py
	$(PYTHON) layout/plot_replica.py

FLOW_GDS = build/flow/results/sky130hd/march_bist/base/6_final.gds

flow:
	$(PYTHON) flow/run_flow.py --out build/flow
	klayout -zz -r flow/plot_layout.py -rd gds=$(FLOW_GDS) -rd png=doc/bist_layout.png

cases:
	$(PYTHON) tests/cases/reads/make_cases.py

tables:
	$(PYTHON) -m tables

front:
	$(PYTHON) -m sizing.search
	$(PYTHON) -m sizing.hypervolume
	$(PYTHON) -m sizing.pick

CROSSINGS = snfp,fnsp,ss_cold_fast,ss_cold_low,snfp_cold_low,ff_hot_low,fnsp_hot_low,ss_wire_low,ff_wire_high

crossings: build
	signoff sim benches/unit/crossings.toml read_sense replica write_driver decoder ctrl \
		--corner $(CROSSINGS) -j $(JOBS) --out build/crossings
	$(PYTHON) benches/crossings.py build/crossings

timing: build
	$(PYTHON) benches/input_timing.py --out build/timing -j $(JOBS)

check:
	$(PYTHON) -m pytest tests -q

signoff:
	signoff run signoff/sram16x16.toml -j $(JOBS)

clean:
	rm -rf build
