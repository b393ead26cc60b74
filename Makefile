PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIM := signoff sim signoff/angleclock.toml
RECORD := signoff sim records/angleclock.toml
JOBS ?= 2

.PHONY: test pytest signoff lock lock-en-pulse model-en-pulse lock-detect-mutants vco-pushing offset-budget pump-sweep vco-mismatch vco-mismatch-crossing relock-start relock-below crossings tables sizing clean

# The lock detector RTL, run by the transistor lock bench through d_cosim. Icarus defaults to a
# 1 s timescale, which rounds every SPICE event to time zero, so 1 ns/1 ps is given here.
LOCK_DETECT_VVP := build/rtl/lock_detect.vvp

$(LOCK_DETECT_VVP): rtl/lock_detect.sv tb/lock_detect_cosim.sv
	mkdir -p $(@D)
	printf '+timescale+1ns/1ps\n' > $(@D)/lock_detect.cf
	iverilog -g2012 -c $(@D)/lock_detect.cf -s lock_detect_cosim -o $@ tb/lock_detect_cosim.sv rtl/lock_detect.sv

# The package and its test and plot dependencies, installed once into $(PYTHON)
DEPENDENCIES := build/python-dependencies.stamp

$(DEPENDENCIES): pyproject.toml
	$(PYTHON) -m pip install -q -e ".[test]"
	mkdir -p $(@D) && touch $@

test: pytest signoff

pytest: $(DEPENDENCIES)
	$(PYTHON) -m pytest -q

# Every configuration runs whole; the last line of each is its verdict. With four cores or more, the
# other configurations run one after another on two cores beside the loop's, which takes the rest.
CORES ?= $(shell nproc)
OTHER_CONFIGS := $(filter-out signoff/angleclock.toml,$(CONFIGS))

signoff: $(DEPENDENCIES) layout $(LOCK_DETECT_VVP)
	@mkdir -p build/logs; status=0; \
	if [ $(CORES) -ge 4 ]; then \
		( other=0; for config in $(OTHER_CONFIGS); do signoff run $$config -j 2 || other=1; done; exit $$other ) > build/logs/other-configs.log 2>&1 & beside=$$!; \
		signoff run signoff/angleclock.toml -j $$(( $(CORES) - 2 )) || status=1; \
		wait $$beside || status=1; cat build/logs/other-configs.log; \
	else \
		for config in $(CONFIGS); do signoff run $$config -j $(CORES) || status=1; done; \
	fi; exit $$status

# The whole loop locking at typical, with its plot
lock: $(DEPENDENCIES) layout $(LOCK_DETECT_VVP)
	$(SIM) lock --corner typical
	$(PYTHON) -m angleclock.plots lock build/signoff/angleclock.sim.lock/spec/lock/typical doc/lock_typical.png

# Lock with a 1 us en-low pulse at 20 us at typical: lock must clear and return, outside CI
lock-en-pulse: $(DEPENDENCIES) layout $(LOCK_DETECT_VVP)
	$(RECORD) lock_en_pulse --corner typical --out build/lock_en_pulse

# The loop model with a 1 us and a 200 ns en-low pulse at 20 us at typical, outside CI
model-en-pulse: $(DEPENDENCIES) layout
	$(RECORD) model_en_pulse --corner typical --out build/model_en_pulse

# The lock detector bench on copies of the tree with each detector mutant of tests/cases applied,
# outside CI; every mutant must fail the bench
lock-detect-mutants: $(DEPENDENCIES) layout
	$(PYTHON) bench/lock_detect_mutants.py

# The VCO's supply pushing at its lock voltage at each corner, outside CI
vco-pushing: $(DEPENDENCIES) layout
	for corner in typical slow fast; do $(RECORD) vco_pushing --corner $$corner --out build/vco_pushing_$$corner || exit 1; done

# The shares of the static phase offset at each corner's lock point, outside CI
offset-budget: $(DEPENDENCIES) layout
	for corner in typical slow fast; do $(RECORD) offset_budget --corner $$corner --out build/offset_budget_$$corner || exit 1; done

pump-sweep: $(DEPENDENCIES) layout
	for corner in typical slow fast; do $(SIM) pump_sweep --corner $$corner || exit 1; done

# The VCO's floor and reach over 20 fixed mismatch seeds at typical, outside CI
vco-mismatch: $(DEPENDENCIES) layout
	$(SIM) vco_tune --corner typical --samples 20 -j $(JOBS) --out build/vco_mismatch
	$(PYTHON) -m angleclock.spread build/vco_mismatch/spec/vco_tune f_min_mhz f_ctrl_low_mhz f_ctrl_high_mhz f_max_mhz > build/vco_mismatch/spread.csv
	cat build/vco_mismatch/spread.csv

# f at 0 V and at VDD - 0.25 V over the same 20 seeds at ff, 1.08 V, 105 C, outside CI
vco-mismatch-crossing: $(DEPENDENCIES) layout
	signoff sim crossings/angleclock.toml vco_ends --corner ff_hot_low --samples 20 -j $(JOBS) --out build/vco_mismatch_crossing
	$(PYTHON) -m angleclock.spread build/vco_mismatch_crossing/spec/vco_ends f_ctrl_zero_mhz f_ctrl_high_mhz > build/vco_mismatch_crossing/spread.csv
	cat build/vco_mismatch_crossing/spread.csv

# Relock with its first ref edge moved by 2 ns and 20 ns either way, at typical, outside CI
relock-start: $(DEPENDENCIES) layout
	@status=0; JOBS=$(JOBS) $(PYTHON) bench/relock_start.py typical > build/relock_start.csv || status=$$?; cat build/relock_start.csv; exit $$status

# Relock from V_lock - 20 mV at each corner, the three corners in parallel, outside CI.
# SIDE=above runs the sign-off relock from + 20 mV the same way, for figures beside it.
SIDE ?= below
relock-below: $(DEPENDENCIES) layout
	@mkdir -p build; pids=""; \
	for corner in typical slow fast; do \
	  ($(RECORD) relock_$(SIDE) --corner $$corner -j 1 --out build/relock_$(SIDE)_$$corner > build/relock_$(SIDE)_$$corner.log 2>&1) & pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for corner in typical slow fast; do echo "== $$corner"; cat build/relock_$(SIDE)_$$corner/spec/relock_$(SIDE)/$$corner/command.log || status=1; done; \
	exit $$status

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
