PYTHON ?= python3
CORNER ?= tt
export SPICE_USERINIT_DIR := $(CURDIR)/drupa4/ngspice
export PYTHONPATH := $(CURDIR)

.PHONY: all sizing channel lane test signoff plots clean

all: sizing channel

sizing:
	$(PYTHON) -m sizing.sweep --out build/sizing

channel:
	$(PYTHON) channel/fit.py

lane:
	$(PYTHON) benches/lane.py --corner $(CORNER)

plots:
	$(PYTHON) -m drupa4.plots

test: sizing
	$(PYTHON) -m pytest -q tests
	for config in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); do signoff run $$config || exit 1; done

clean:
	rm -rf build
