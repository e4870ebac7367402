# sram16x16 build and sign-off

PYTHON ?= python3
JOBS ?= 6

.PHONY: all build levels decks layout plot cases tables front check signoff clean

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

cases:
	$(PYTHON) tests/cases/reads/make_cases.py

tables:
	$(PYTHON) -m tables

front:
	$(PYTHON) -m sizing.search
	$(PYTHON) -m sizing.hypervolume
	$(PYTHON) -m sizing.pick

check:
	$(PYTHON) -m pytest tests -q

signoff:
	signoff run signoff/sram16x16.toml -j $(JOBS)

clean:
	rm -rf build
