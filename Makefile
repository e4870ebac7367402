# sram16x16 build and sign-off

PYTHON ?= python3
# one run per core, and no more whole-macro runs (2.9 GB each) than the free memory holds
CORES := $(shell nproc)
BY_MEMORY := $(shell awk '/MemAvailable/ {print int(($$2 / 1048576 - 2) / 3)}' /proc/meminfo)
JOBS ?= $(shell echo $$(( $(CORES) < $(BY_MEMORY) ? $(CORES) : $(BY_MEMORY) )))

.PHONY: all deps build levels decks layout plot flow cases tables front crossings timing datasheet-data datasheet-access datasheet-energy datasheet-load energy-split equivalence model-params check signoff clean

all: build tables signoff

# the pinned Python packages (requirements.txt), installed only when one is missing or at another version
PINS = requirements.txt
PIP_INSTALL = $(PYTHON) -m pip install --quiet --disable-pip-version-check --no-warn-script-location \
	--root-user-action=ignore

deps:
	@$(PYTHON) tools/pins.py $(PINS) || $(PIP_INSTALL) -r $(PINS)
	@$(PYTHON) tools/pins.py $(PINS)

build: levels decks layout

# the critical path takes the cut columns' wire from the drawn column's extraction
levels: layout
	$(PYTHON) cells/make_levels.py column sram16x16 read_path
	signoff extract signoff/column.toml column
	$(PYTHON) cells/make_levels.py critical_path

# the input timing decks too, since the d_hold testbench takes D's hold from doc/input_timing.csv
decks: deps
	$(PYTHON) benches/make_decks.py
	$(PYTHON) benches/input_timing_decks.py

layout: deps
	$(PYTHON) layout/draw.py

plot: layout
	$(PYTHON) layout/plot.py
	$(PYTHON) layout/plot_replica.py

FLOW_GDS = build/flow/results/sky130hd/march_bist/base/6_final.gds

flow: deps
	$(PYTHON) flow/run_flow.py --out build/flow
	klayout -zz -r flow/plot_layout.py -rd gds=$(FLOW_GDS) -rd png=doc/bist_layout.png

cases: deps
	$(PYTHON) tests/cases/reads/make_cases.py

tables: deps
	$(PYTHON) -m tables

front: deps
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
	$(PYTHON) benches/input_timing_decks.py

DATASHEET = build/datasheet

datasheet-data: build
	signoff sim benches/unit/datasheet.toml pin_cap --corner tt -j $(JOBS) --out $(DATASHEET)/pin_cap
	$(PYTHON) benches/datasheet/pin_cap.py $(DATASHEET)/pin_cap/spec/pin_cap/tt --csv doc/pin_capacitance.csv
	signoff sim signoff/sram16x16.toml hold --corner tt --at vdd=1.35 --at temp=27 --samples 0 -j $(JOBS) \
		--out $(DATASHEET)/hold
	signoff sim signoff/sram16x16.toml write --corner snfp --at vdd=1.35 --at temp=0 -j $(JOBS) \
		--out $(DATASHEET)/write
	$(PYTHON) benches/datasheet/plots.py --hold $(DATASHEET)/hold/spec/hold/tt_temp_27.0_vdd_1.35 \
		--write $(DATASHEET)/write/spec/write --out doc

datasheet-access: build
	$(PYTHON) benches/datasheet/access_sweep.py --out $(DATASHEET)/access -j $(JOBS)

# energy per cycle in both modes and leakage per bit (whole macro, 2.9 GB a run), and the idle cycle's split
datasheet-energy: build
	$(PYTHON) benches/datasheet/energy_decks.py
	$(PYTHON) benches/datasheet/energy_modes.py --out $(DATASHEET)/energy -j $(JOBS)

# access and first change of Q against the load on Q (critical path)
datasheet-load: build
	$(PYTHON) benches/datasheet/energy_decks.py
	$(PYTHON) benches/datasheet/output_load.py --out $(DATASHEET)/load -j $(JOBS)

ENERGY_SPLIT = build/energy_split

# signoff sim exits 1 while the read_energy row is unmet, so go on to the script, which fails on a
# run without its deck, its log or a read_charge figure
energy-split: build
	signoff sim signoff/sram16x16.toml energy --corner tt --at mode=1 --at vdd=1.8 --at temp=27 -j $(JOBS) \
		--out $(ENERGY_SPLIT) || echo "energy-split: signoff sim exited $$?, reading its run"
	$(PYTHON) benches/net_energy.py $(ENERGY_SPLIT) $(ENERGY_SPLIT)/net

# the model's parameter sets from the access runs of the last signoff run of the macro
model-params: deps
	$(PYTHON) model/write_params.py build/signoff/sram16x16/spec/access

# checker and march at tt in both modes with a simulator option beside the default run, compared by the
# rule of the run-time page (the same bits, Q and SAE crossings within 10 ps, figures within 1%)
OPTION ?= bypass=1

equivalence: build
	$(PYTHON) benches/equivalence.py --option $(OPTION) --bench checker march --mode fast low \
		--out build/equivalence -j $(JOBS)

check: deps
	$(PYTHON) -m pytest tests -q

# every configuration, as CI runs them; each prints SIGNOFF PASS, OPEN or FAIL on its last line
SIGNOFF_CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: deps
	status=0; for config in $(SIGNOFF_CONFIGS); do signoff run $$config -j $(JOBS) || status=1; done; exit $$status

clean:
	rm -rf build
