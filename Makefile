PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIM := signoff sim signoff/angleclock.toml

.PHONY: test pytest signoff lock pump-sweep crossings tables sizing clean

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q

# Every configuration runs whole; the last line of each is its verdict
signoff:
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

# The whole loop locking at typical, with its plot
lock:
	$(SIM) lock --corner typical
	$(PYTHON) -m angleclock.plots lock build/signoff/angleclock.sim.lock/spec/lock/typical doc/lock_typical.png

pump-sweep:
	for corner in typical slow fast; do $(SIM) pump_sweep --corner $$corner || exit 1; done

# The short benches once at the crossings of supply, temperature and passives, outside CI
crossings:
	crossings/run.sh

tables:
	$(PYTHON) sizing/tables.py

sizing:
	$(PYTHON) sizing/size.py

clean:
	rm -rf build
