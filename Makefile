# copwcl: make runs the closed loop at the typical corner; make test runs the project's own tests

PYTHON ?= python3
CORNER ?= typ_1p20V_27C
CONFIG = signoff/copwcl.toml

.PHONY: all setup loop test tables signoff slice loop-full plots supply-sweep clean

all: setup loop

setup:
	$(PYTHON) -m pip install --quiet --no-cache-dir numpy pytest

loop:
	signoff sim $(CONFIG) loop --corner $(CORNER)

test: setup
	$(PYTHON) -m pytest -q tests

tables:
	$(PYTHON) scripts/tables.py --out build/tables

signoff:
	signoff run $(CONFIG)

slice:
	signoff sim benches/long.toml slice --corner $(CORNER)

loop-full:
	signoff sim benches/long.toml full --corner $(CORNER)

plots:
	$(PYTHON) -m pip install --quiet --no-cache-dir matplotlib
	$(PYTHON) scripts/plots.py --out plots

supply-sweep:
	$(PYTHON) scripts/supply_sweep.py --corner slow_1p14V_125C --out build/supply_sweep

clean:
	rm -rf build
