PYTHON ?= $(or $(PYTHON_EXE),python3)
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2

STATIC_CELLS := hv_inv hv_tap hv_fill
CELLS := $(STATIC_CELLS) ierl_hv_buf
CONFIG := signoff/andorcheck.toml

.PHONY: all library rowcheck decks characterise views study window signoff test clean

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

characterise: library
	signoff extract $(CONFIG) $(CELLS)
	$(PYTHON) -m andorcheck.characterise $(CELLS)

# copy rebuilt abstracts, Liberty and Verilog over the committed ones after a change
views: characterise
	cp build/lef/*.lef lef/
	cp build/lib/*.lib lib/
	cp build/verilog/*.v cells/

study:
	$(PYTHON) -m andorcheck.study

# node capacitance window of ierl_hv_buf on the pipeline bench, at both signed-off corners
window: library
	$(PYTHON) -m andorcheck.window

signoff: characterise
	signoff run $(CONFIG)

test: rowcheck decks characterise
	$(PYTHON) -m pytest -q tests
	$(MAKE) study
	signoff run $(CONFIG)

clean:
	rm -rf build
