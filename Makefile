# LimitPump: benches, tests and sign-off
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: test pytest signoff harvest pending gmid sweep loads pgtemp layout crossings gaps mismatch long budget clean

test: pytest layout signoff

pytest:
	$(PYTHON) -m pytest -q tests

# every configuration, whole and side by side; the pending list is printed first, then
# each run's output in turn, and any run that fails fails the target
signoff: pending
	@mkdir -p build
	@for config in $(SIGNOFF_CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  ( $(SIGNOFF) run $$config > build/signoff-$$name.log 2>&1; echo $$? > build/signoff-$$name.rc ) & \
	done; wait
	@status=0; for config in $(SIGNOFF_CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "== signoff run $$config"; cat build/signoff-$$name.log; \
	  [ "$$(cat build/signoff-$$name.rc)" = 0 ] || status=1; \
	done; exit $$status

pending:
	@echo "== signoff/pending"; cat signoff/pending

harvest:
	$(SIGNOFF) sim signoff/limitpump.toml harvest --corner tt

gmid:
	$(PYTHON) -m limitpump.gmid

# Input power and load sweeps: the model at every corner (one model_sweep run a corner
# serves both), the transistors with the extracted core at tt; CSV and PNG in doc/results/
SWEEP_CORNERS := tt ss_cold ff_hot
build/sweep/model.done:
	mkdir -p build/sweep
	for corner in $(SWEEP_CORNERS); do \
	  $(SIGNOFF) sim sweep/limitpump.toml model_sweep --corner $$corner --out build/sweep/model.$$corner \
	    > build/sweep/model.$$corner.txt 2>&1 & \
	done; wait
	touch $@

sweep: build/sweep/model.done
	start=$$(date +%s); \
	$(SIGNOFF) sim signoff/limitpump.toml harvest --corner tt --at pin_dbm=-15,-12,-9,-6,-3,0 --at rload=100e3 \
	  --out build/sweep_power | tee build/sweep_power.txt; \
	echo $$(( $$(date +%s) - start )) > build/sweep_power.seconds
	$(PYTHON) -m limitpump.sweeps report

loads: build/sweep/model.done
	start=$$(date +%s); \
	$(SIGNOFF) sim signoff/limitpump.toml harvest --corner tt --at pin_dbm=-12 --at rload=20e3,50e3,100e3,200e3,500e3,1e6 \
	  --out build/sweep_load | tee build/sweep_load.txt; \
	echo $$(( $$(date +%s) - start )) > build/sweep_load.seconds
	$(PYTHON) -m limitpump.sweeps report

# power-good thresholds at 0, 27 and 70 C, each corner trimmed at 27 C
pgtemp:
	for corner in $(SWEEP_CORNERS); do \
	  $(SIGNOFF) sim signoff/limitpump.toml pg_threshold --corner $$corner --at temp=0,27,70 --out build/pg_temp.$$corner \
	    > build/pg_temp.$$corner.txt 2>&1; \
	done
	$(PYTHON) -m limitpump.sweeps pg

# the rectifier core's layout: build/gds/lp_rectifier.gds and doc/lp_rectifier_layout.png
layout:
	$(PYTHON) layout/lp_rectifier.py

# each block's shortest bench at the crossings of crossings/limitpump.toml, outside CI,
# then the start from 0 V at -12 and -15 dBm there; results in build/crossings/*.txt, summarised
# in doc/crossings.rst. Four starts side by side.
CROSSINGS := ss_cold_low ss_hot_low ff_hot_high ff_cold_high tt_low tt_high sf_cold sf_hot fs_cold fs_hot
CROSSING_BENCHES := limiter bias_start pg_threshold pg_events tune_rule trim_float
crossings:
	mkdir -p build/crossings
	for corner in $(CROSSINGS); do \
	  for bench in $(CROSSING_BENCHES); do \
	    $(SIGNOFF) sim crossings/limitpump.toml $$bench --corner $$corner --out build/crossings/$$bench.$$corner \
	      > build/crossings/$$bench.$$corner.txt 2>&1 || exit 1; \
	  done; \
	done
	printf '%s\n' $(CROSSINGS) | xargs -P 4 -I{} sh -c '$(SIGNOFF) sim crossings/limitpump.toml cold_start \
	  --corner {} --out build/crossings/cold_start.{} > build/crossings/cold_start.{}.txt 2>&1'
	$(SIGNOFF) sim crossings/limitpump.toml harvest --corner ff_hot --at pin_dbm=-15 --out build/crossings/harvest_low.ff_hot \
	  > build/crossings/harvest_low.ff_hot.txt 2>&1
	$(SIGNOFF) sim crossings/limitpump.toml harvest --corner sf_cold --at pin_dbm=-12 --out build/crossings/harvest.sf_cold \
	  > build/crossings/harvest.sf_cold.txt 2>&1

# the field gap outside CI: brown-outs of every depth at -12 dBm and a short cut at 0 dBm into
# 100 kOhm at the locked corners, and the 0 dBm gaps into 1 MOhm at the crossings; three
# benches side by side
GAP_CROSSINGS := ss_cold_low ss_hot_low ff_hot_high ff_cold_high sf_cold sf_hot fs_cold fs_hot tt_low tt_high
gaps:
	mkdir -p build/gaps
	( for corner in tt ss_cold ff_hot; do \
	    echo "signoff/limitpump.toml $$corner -12 100e3 5,7,15 cuts"; \
	    echo "signoff/limitpump.toml $$corner 0 100e3 8 short"; \
	  done; \
	  for corner in $(GAP_CROSSINGS); do echo "crossings/limitpump.toml $$corner 0 1e6 10,30 field"; done ) | \
	xargs -P 3 -L 1 sh -c '$(SIGNOFF) sim $$0 field_gap --corner $$1 --at pin_dbm=$$2 --at rload=$$3 --at gap_us=$$4 \
	  --out build/gaps/$$1.$$5 > build/gaps/$$1.$$5.txt 2>&1'

# 30 mismatch samples of the trimmed detector at each locked corner
mismatch:
	for corner in tt ss_cold ff_hot; do \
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
