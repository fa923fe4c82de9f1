# Nephold build and checks

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all cosim gmid wells layout extracted layout-picture test signoff sfdr-tt convergence cpu keeper-check crossings hold-linearity phase-order drift-reach flow logic model-params datasheet-plots clean

all: cosim gmid wells layout extracted

# calibration logic for d_cosim, from source
cosim: build/cosim/nephold_cal_cosim.so

build/cosim/nephold_cal_cosim.so: rtl/nephold_cal.sv rtl/nephold_cal_cosim.sv scripts/build_cosim.sh
	bash scripts/build_cosim.sh

# well diodes derived from the kit's cards
wells: build/wells/nephold_diode_pw2dn.spice

build/wells/nephold_diode_pw2dn.spice: scripts/well_cards.py
	$(PYTHON) scripts/well_cards.py build/wells

# drawn cells
layout: build/gds/nephold_core.gds build/gds/nephold_output.gds build/gds/nephold_clocks.gds \
	build/gds/nephold_comparator.gds

build/gds/nephold_core.gds: layout/nephold_core.py
	$(PYTHON) layout/nephold_core.py build/gds/nephold_core.gds

build/gds/nephold_output.gds: layout/nephold_output.py
	$(PYTHON) layout/nephold_output.py build/gds/nephold_output.gds

build/gds/nephold_clocks.gds: layout/nephold_clocks.py
	$(PYTHON) layout/nephold_clocks.py build/gds/nephold_clocks.gds

# the output stage's extraction with its fingers merged, which the lane simulates
extracted: build/extracted/nephold_output_reduced.spice

build/extracted/nephold_output_reduced.spice: build/gds/nephold_output.gds scripts/reduce_extraction.py
	signoff extract signoff/nephold_output.toml nephold_output
	$(PYTHON) scripts/reduce_extraction.py build/extracted/nephold_output.spice $@

build/gds/nephold_comparator.gds: layout/nephold_comparator.py
	$(PYTHON) layout/nephold_comparator.py build/gds/nephold_comparator.gds

# picture of the drawn core, committed
layout-picture: build/gds/nephold_core.gds
	$(PYTHON) scripts/layout_png.py build/gds/nephold_core.gds doc/nephold_core_layout.png

# gm/ID tables at every locked corner
gmid: build/gmid/nfet_01v8_tt.csv

build/gmid/nfet_01v8_tt.csv: scripts/gmid.py
	$(PYTHON) scripts/gmid.py build/gmid

test:
	$(PYTHON) -m pytest -q tests

# the model's typical parameters for the logic benches, from the model bench at tt
model-params: cosim wells layout
	signoff sim signoff/nephold.toml model --corner tt
	{ echo "// Copied by make model-params from the model bench's run at tt."; \
	  cat build/signoff/nephold.sim.model/spec/model/tt/nephold_params.svh; } > model/nephold_params.svh

# datasheet plots and table from one whole sign-off run, committed
RUN ?= build/signoff/nephold
SOURCE ?= the run in $(RUN)
datasheet-plots:
	$(PYTHON) scripts/datasheet_plots.py $(RUN) doc runs/datasheet_rows.md "$(SOURCE)"
	cp $(RUN)/spec/values.csv runs/datasheet_values.csv

# calibration logic bench and reset test in Icarus
logic:
	$(PYTHON) benches/logic.py

signoff: all
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

# main job: SFDR and power at the typical corner
sfdr-tt: cosim wells layout
	signoff sim signoff/nephold.toml sfdr --corner tt

# one tt run at ten times tighter solver settings, recorded in runs/
convergence: cosim wells layout
	bash scripts/convergence.sh

# CPU per clock of the sfdr and offset decks at tt, recorded in runs/
cpu: cosim wells layout
	bash scripts/cpu_per_clock.sh

# feedthrough and noise must be voided without their keepers, recorded in runs/
keeper-check: cosim wells layout
	bash scripts/keeper_check.sh

# each block's shortest bench at the crossings of the ranges, and every bench with the bias 20 % off, recorded in runs/
crossings: cosim wells layout
	$(PYTHON) scripts/crossings.py

# hold-node linearity of the drawn core under the followers, recorded in runs/
hold-linearity: cosim wells layout
	bash scripts/hold_linearity.sh

# clock phase order of the drawn clock block at the sf and fs corners, recorded in runs/
phase-order: wells layout
	$(PYTHON) scripts/phase_order.py

# offset after a temperature change over the trim's reach, recorded in runs/
drift-reach: cosim wells layout extracted
	$(PYTHON) scripts/drift_reach.py

# calibration logic through the stock OpenROAD flow, in build/flow
flow:
	bash scripts/flow.sh

clean:
	rm -rf build
