PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIM := signoff sim signoff/angleclock.toml
JOBS ?= 2

.PHONY: test pytest signoff lock pump-sweep vco-mismatch relock-start crossings tables sizing clean

# The package and its test and plot dependencies, installed once into $(PYTHON)
DEPENDENCIES := build/python-dependencies.stamp

$(DEPENDENCIES): pyproject.toml
	$(PYTHON) -m pip install -q -e ".[test]"
	mkdir -p $(@D) && touch $@

test: pytest signoff

pytest: $(DEPENDENCIES)
	$(PYTHON) -m pytest -q

# Every configuration runs whole; the last line of each is its verdict
signoff: $(DEPENDENCIES) layout
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

# The whole loop locking at typical, with its plot
lock: $(DEPENDENCIES) layout
	$(SIM) lock --corner typical
	$(PYTHON) -m angleclock.plots lock build/signoff/angleclock.sim.lock/spec/lock/typical doc/lock_typical.png

pump-sweep: $(DEPENDENCIES) layout
	for corner in typical slow fast; do $(SIM) pump_sweep --corner $$corner || exit 1; done

# The VCO's floor and reach over 20 fixed mismatch seeds at typical, outside CI
vco-mismatch: $(DEPENDENCIES) layout
	$(SIM) vco_tune --corner typical --samples 20 -j $(JOBS) --out build/vco_mismatch
	$(PYTHON) -m angleclock.spread build/vco_mismatch/spec/vco_tune f_min_mhz f_ctrl_low_mhz f_ctrl_high_mhz f_max_mhz > build/vco_mismatch/spread.csv
	cat build/vco_mismatch/spread.csv

# Relock with its first ref edge moved by 2 ns and 20 ns either way, at typical, outside CI
relock-start: $(DEPENDENCIES) layout
	@status=0; JOBS=$(JOBS) $(PYTHON) bench/relock_start.py typical > build/relock_start.csv || status=$$?; cat build/relock_start.csv; exit $$status

# The short benches once at the crossings of supply, temperature and passives, outside CI
crossings: $(DEPENDENCIES) layout
	crossings/run.sh

tables: $(DEPENDENCIES)
	$(PYTHON) sizing/tables.py

sizing: $(DEPENDENCIES)
	$(PYTHON) sizing/size.py

clean:
	rm -rf build

.PHONY: layout layout-plot

# The kit's PCells need the klayout module, which $(PYTHON_EXE) has, so gdstk goes there too
LAYOUT_DEPENDENCIES := build/layout-dependencies.stamp

$(LAYOUT_DEPENDENCIES):
	$(PYTHON_EXE) -m pip install -q gdstk
	mkdir -p $(@D) && touch $@

layout: $(LAYOUT_DEPENDENCIES)
	$(PYTHON_EXE) layout/vco.py

layout-plot: layout $(DEPENDENCIES)
	$(PYTHON) layout/plot.py build/gds/vco.gds doc/vco_layout.png
