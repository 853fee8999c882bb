PYTHON ?= python3
CORNER ?= tt
CYCLES ?= 200
STANDBY_ZONE ?= high

.PHONY: loop model deps test signoff unit flow lock-full standby crossings band-table powerup-bands plots layout extract clean

# run the loop at one corner and print its rows
loop: deps extract
	signoff sim signoff/tauwake.toml loop --corner $(CORNER)

# run the model bench at one corner
model: deps extract
	signoff sim signoff/tauwake.toml model --corner $(CORNER)

deps:
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt

test: deps unit signoff

unit:
	$(PYTHON) -m pytest -q tests

# The drawn cells' sign-offs run beside the loop's, which takes most of the wall time.
signoff: extract
	@echo "signoff run signoff/div_front.toml and signoff/vco.toml, in the background (build/*.signoff.log)"
	@signoff run signoff/div_front.toml > build/div_front.signoff.log 2>&1 & front=$$!; \
	signoff run signoff/vco.toml > build/vco.signoff.log 2>&1 & core=$$!; \
	echo "signoff run signoff/tauwake.toml"; \
	signoff run signoff/tauwake.toml; loop=$$?; \
	wait $$front; front=$$?; \
	wait $$core; core=$$?; \
	echo "signoff run signoff/div_front.toml"; \
	cat build/div_front.signoff.log; \
	echo "signoff run signoff/vco.toml"; \
	cat build/vco.signoff.log; \
	echo "open items (signoff/pending):"; \
	cat signoff/pending; \
	test $$loop -eq 0 -a $$front -eq 0 -a $$core -eq 0

# the logic through the stock OpenROAD flow, timed at the slow and fast corners
flow:
	$(PYTHON) flow/run.py

# full closed loop on transistors from a phase error, outside CI
lock-full: extract
	$(PYTHON) -m pip install --quiet --no-cache-dir matplotlib
	$(PYTHON) -m sim.lock_full --corner $(CORNER) --cycles $(CYCLES) --plot doc/plots/lock_full.png

# standby and wake on transistors, driven by the logic's own sequence, outside CI
standby: extract
	$(PYTHON) -m sim.standby_run --corner $(CORNER) --zone $(STANDBY_ZONE)

# each block's shortest bench at the crossings, outside CI
crossings: deps
	$(PYTHON) -m sim.crossings

# the loop bench's power-up at every band code and corner, two runs at a time, outside CI
powerup-bands: deps extract
	$(PYTHON) -m sim.powerup_bands --table doc/powerup-bands.md

# regenerate the logic plant's band table from the oscillator at tt
band-table: deps
	$(PYTHON) -m sim.band_table --corner tt --write model/band_table_tt.json

plots: deps
	$(PYTHON) -m pip install --quiet --no-cache-dir matplotlib
	$(PYTHON) -m sim.plots
	$(PYTHON) -m sim.plot_noise
	$(PYTHON) -m sim.pump_matching

# draw div_front's GDS from its klayout.db script
layout: deps
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(PYTHON) layout/div_front.py
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(PYTHON) layout/vco.py

# extract the drawn cells, and reduce the vco's extraction for the loop's configuration
extract: layout
	signoff extract signoff/vco.toml div_front vco
	$(PYTHON) layout/reduce_extraction.py build/extracted/vco.spice build/extracted/vco_reduced.spice

clean:
	rm -rf build runs
