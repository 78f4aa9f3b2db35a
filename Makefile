PYTHON ?= $(or $(PYTHON_EXE),python3)
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2

# parallel ngspice and kit DRC runs of every tool below
JOBS ?= $(shell nproc)

STATIC_CELLS := hv_inv hv_tap hv_fill
CELLS := $(STATIC_CELLS) ierl_hv_buf
CONFIG := signoff/andorcheck.toml

.PHONY: all library rowcheck decks extract characterise views study window sweep signoff test clean

all: rowcheck decks characterise

library:
	$(PYTHON) -m andorcheck.build $(CELLS)

rowcheck: library
	$(PYTHON) -m andorcheck.rowcheck $(CELLS:%=build/gds/%.gds)

# power-clock separation on every cell, with its clock pins taken from its CDL
decks: library
	@status=0; for cell in $(CELLS); do \
	  $(PYTHON) -m andorcheck.decks power_clock build/gds/$$cell.gds --top $$cell \
	    --cdl cells/$$cell.cdl --out build/decks/$$cell || status=1; \
	done; exit $$status

extract: library
	signoff extract $(CONFIG) $(CELLS)

characterise: extract
	$(PYTHON) -m andorcheck.characterise $(CELLS) --jobs $(JOBS)

# copy rebuilt abstracts, Liberty and Verilog over the committed ones after a change
views: characterise
	cp build/lef/*.lef lef/
	cp build/lib/*.lib lib/
	cp build/verilog/*.v cells/

study:
	$(PYTHON) -m andorcheck.study --jobs $(JOBS)

# node capacitance window of ierl_hv_buf on the pipeline bench at both signed-off corners, with
# its edges run at ff, sf and fs
window: extract
	$(PYTHON) -m andorcheck.window --jobs $(JOBS)

# pipeline of each power-clocked cell at ff, sf and fs over T = 5 to 50 ns; writes the committed
# table doc/sweeps/CELL.txt, from which the CI tests take the worst T of each corner
CLOCKED_CELLS := ierl_hv_buf
sweep: extract
	@status=0; for cell in $(CLOCKED_CELLS); do \
	  $(PYTHON) -m andorcheck.sweep $$cell --jobs $(JOBS) || status=1; \
	done; exit $$status

signoff: characterise
	signoff run $(CONFIG)

test: rowcheck decks characterise
	JOBS=$(JOBS) $(PYTHON) -m pytest -q --durations=15 tests
	$(MAKE) study
	signoff run $(CONFIG)

clean:
	rm -rf build
