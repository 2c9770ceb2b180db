# LimitPump: benches, tests and sign-off
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: test pytest signoff harvest pending gmid sweep loads clean

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# every configuration, whole; the pending list is printed first
signoff: pending
	@for config in $(SIGNOFF_CONFIGS); do \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config || exit 1; \
	done

pending:
	@echo "== signoff/pending"; cat signoff/pending

harvest:
	$(SIGNOFF) sim signoff/limitpump.toml harvest --corner tt

gmid:
	$(PYTHON) -m limitpump.gmid

# input power and load sweeps of the whole circuit at tt; results in build/sweep_*
sweep:
	$(SIGNOFF) sim signoff/limitpump.toml harvest --corner tt --at pin_dbm=-15,-12,-9,-6,-3,0 --out build/sweep_power | tee build/sweep_power.txt

loads:
	$(SIGNOFF) sim signoff/limitpump.toml harvest --corner tt --at rload=20e3,50e3,100e3,200e3,500e3,1e6 --out build/sweep_load | tee build/sweep_load.txt

clean:
	rm -rf build
