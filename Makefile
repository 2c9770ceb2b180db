# LimitPump: benches, tests and sign-off
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: test pytest signoff harvest pending gmid sweep loads layout crossings mismatch long budget clean

test: pytest layout signoff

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

# the rectifier core's layout: build/gds/lp_rectifier.gds and doc/lp_rectifier_layout.png
layout:
	$(PYTHON) layout/lp_rectifier.py

# each block's shortest bench at the crossings of crossings/limitpump.toml, outside CI;
# results in build/crossings/*.txt, summarised by hand in doc/crossings.rst
CROSSINGS := ss_cold_low ff_hot_high tt_low tt_high sf_cold sf_hot fs_cold fs_hot
crossings:
	mkdir -p build/crossings
	for corner in $(CROSSINGS); do \
	  for bench in limiter bias_start pg_threshold; do \
	    $(SIGNOFF) sim crossings/limitpump.toml $$bench --corner $$corner --out build/crossings/$$bench.$$corner \
	      > build/crossings/$$bench.$$corner.txt 2>&1 || exit 1; \
	  done; \
	done
	$(SIGNOFF) sim crossings/limitpump.toml harvest --corner ff_hot --at pin_dbm=-15 --out build/crossings/harvest_low.ff_hot \
	  > build/crossings/harvest_low.ff_hot.txt 2>&1
	$(SIGNOFF) sim crossings/limitpump.toml harvest --corner sf_cold --at pin_dbm=-12 --out build/crossings/harvest.sf_cold \
	  > build/crossings/harvest.sf_cold.txt 2>&1

# 30 mismatch samples of the trimmed detector at ss_cold and ff_hot
mismatch:
	for corner in ss_cold ff_hot; do \
	  $(SIGNOFF) sim crossings/mismatch.toml pg_threshold --corner $$corner --samples 30 --out build/mismatch.$$corner \
	    | tee build/mismatch.$$corner.txt || exit 1; \
	done

# the harvest at -12 dBm and 0 dBm run for 250 us, to show that 40 us settle
long:
	for corner in tt ss_cold ff_hot; do \
	  $(SIGNOFF) sim signoff/limitpump.toml harvest --corner $$corner --at tmeas=250e-6 --out build/long.$$corner \
	    | tee build/long.$$corner.txt || exit 1; \
	done

# where the power goes at tt, -12 dBm into 100 kOhm
budget:
	$(SIGNOFF) sim crossings/limitpump.toml power_budget --corner tt --out build/budget | tee build/budget.txt

clean:
	rm -rf build
