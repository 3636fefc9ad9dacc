PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/kaivo.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCH ?= osc
CORNER ?= tt

.PHONY: all vco sim test check tables layout signoff startup-check crossings settling pushing slope bandswitch stress charge-check settling-short model-map plots figures clean

all: tables check

# drawn core: gds, magic's netlist, then its parallel fingers merged and its couplings under
# 1 ff moved to ground, which cuts the simulation time by a sixth
layout:
	$(PYTHON) layout/vco_core.py --out build/gds
	$(SIGNOFF) extract layout/extract.toml vco_core
	$(PYTHON) layout/merge_fingers.py build/extracted/vco_core.spice build/layout/vco_core.spice --small 1e-15

# the whole vco at the typical corner, figures printed
vco:
	$(SIGNOFF) sim $(CONFIG) osc --corner tt

sim:
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

test:
	$(PYTHON) -m pytest -q tests

# the tests, then every sign-off configuration whole
check: test layout
	@status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; exit $$status

tables:
	$(PYTHON) sizing/gmid.py tables
	$(PYTHON) sizing/varactor_cv.py

signoff: layout
	@status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; exit $$status

startup-check:
	$(PYTHON) tools/startup_check.py --config $(CONFIG) --record doc/startup_check.rst

plots:
	$(PYTHON) tools/plots.py --out doc/plots

# the datasheet's table of figures over the corners, from the last sign-off run; RUN names it
figures:
	$(PYTHON) tools/figures.py --record doc/figures.rst --run "$(RUN)"

clean:
	rm -rf build

crossings:
	$(PYTHON) tools/crossings.py --record doc/crossings.rst

settling:
	$(PYTHON) tools/settling.py --record doc/settling.rst --plot doc/plots/settling_tt.png

# 4 us after each edge and a bound for the rest, about 30 cpu minutes a case on 4 cores
settling-short:
	$(PYTHON) tools/settling.py --span 4e-6 --bound --record doc/settling.rst --plot doc/plots/settling_tt.png

pushing:
	$(PYTHON) tools/pushing.py --record doc/pushing.rst

# 32 runs of 640 ns, about an hour on 3 cores
bandswitch:
	$(PYTHON) tools/bandswitch.py --record doc/bandswitch.rst

# 40 runs of the schematic, about 10 minutes on 4 cores
stress:
	$(PYTHON) tools/stress.py --record doc/stress.rst

# a minute or two on 4 cores
charge-check:
	$(PYTHON) tools/charge_check.py --record doc/charge_check.rst

# outside ci: the model's slow lines over vtune at bands 0 and 7, and the whole model at
# every band, at tt and ff_cold; about four hours of cpu, an hour on 6 cores
model-map:
	$(PYTHON) tools/model_map.py --record doc/model_map.rst

# outside ci, about an hour on 3 cores
slope:
	$(PYTHON) tools/slope.py --record doc/slope.rst
