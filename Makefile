PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt

.PHONY: loop deps test signoff unit lock-full crossings plots clean

# run the loop at one corner and print its rows
loop: deps
	signoff sim signoff/tauwake.toml loop --corner $(CORNER)

deps:
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt

test: deps unit signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done
	@echo "open items (signoff/pending):"
	@cat signoff/pending

# full closed loop on transistors from a phase error, outside CI
lock-full: deps
	$(PYTHON) -m model.lock_full --corner $(CORNER)

# each block's shortest bench at the crossings, outside CI
crossings: deps
	$(PYTHON) -m model.crossings

plots: deps
	$(PYTHON) -m pip install --quiet --no-cache-dir matplotlib
	$(PYTHON) -m model.plots

clean:
	rm -rf build runs
