# Nephold build and checks

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all cosim gmid test signoff sfdr-tt convergence keeper-check clean

all: cosim gmid

# calibration logic for d_cosim, from source
cosim: build/cosim/nephold_cal_cosim.so

build/cosim/nephold_cal_cosim.so: rtl/nephold_cal.sv rtl/nephold_cal_cosim.sv scripts/build_cosim.sh
	bash scripts/build_cosim.sh

# gm/ID tables at every locked corner
gmid: build/gmid/nfet_01v8_tt.csv

build/gmid/nfet_01v8_tt.csv: scripts/gmid.py
	$(PYTHON) scripts/gmid.py build/gmid

test:
	$(PYTHON) -m pytest -q tests

signoff: all
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

# main job: SFDR and power at the typical corner
sfdr-tt: cosim
	signoff sim signoff/nephold.toml sfdr --corner tt

# one tt run at ten times tighter solver settings, recorded in runs/
convergence: cosim
	bash scripts/convergence.sh

# feedthrough and noise must be voided without their keepers, recorded in runs/
keeper-check: cosim
	bash scripts/keeper_check.sh

clean:
	rm -rf build
