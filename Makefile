PYTHON ?= $(or $(PYTHON_EXE),python3)
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2

CELLS := hv_inv hv_tap
CONFIG := signoff/andorcheck.toml

.PHONY: all library views study signoff test clean

all: library

library:
	$(PYTHON) -m andorcheck.build $(CELLS)

# copy rebuilt abstracts over the committed ones after a layout change
views: library
	cp build/lef/*.lef lef/

study:
	$(PYTHON) -m andorcheck.study

signoff: library
	signoff run $(CONFIG)

test: library
	$(PYTHON) -m pytest -q tests
	$(MAKE) study
	signoff run $(CONFIG)

clean:
	rm -rf build
