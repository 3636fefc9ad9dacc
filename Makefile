PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/kaivo.toml
BENCH ?= osc
CORNER ?= tt

.PHONY: all vco sim test tables signoff startup-check plots clean

all: tables test signoff

# the whole vco at the typical corner, figures printed
vco:
	$(SIGNOFF) sim $(CONFIG) osc --corner tt

sim:
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

test:
	$(PYTHON) -m pytest -q tests

tables:
	$(PYTHON) sizing/gmid.py tables
	$(PYTHON) sizing/varactor_cv.py

signoff:
	$(SIGNOFF) run $(CONFIG)

startup-check:
	$(PYTHON) tools/startup_check.py --config $(CONFIG) --record doc/startup_check.rst

plots:
	$(PYTHON) tools/plots.py --out doc/plots

clean:
	rm -rf build
