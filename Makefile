CORNER ?= tt
CYCLES ?= 100
PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: sim sine crossings test pytest layout signoff pending plots clean

sim:
	signoff sim signoff/mdac.toml stage --corner $(CORNER) --at cycles=$(CYCLES)

# full-scale 1 MHz sine in place of the staircase, for the sampling skew of flash and mdac
sine:
	signoff sim signoff/mdac.toml stage --corner $(CORNER) --at span=0 --at sine=0.24 --at cycles=42

test: pytest layout signoff

# gds of the drawn core, never committed
layout:
	$(KLAYOUT_PYTHON) layout/core.py build/layout/core.gds

pytest:
	$(PYTHON) -m pytest -q tests

signoff: pending
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

pending:
	@echo "open items (signoff/pending):"
	@cat signoff/pending

# the shortest bench of each block at the crossings that the supply and temperature ranges allow
CROSSING_BENCHES := ota_gain startup comparator flash clockgen switches dac_logic linearity

crossings:
	signoff sim signoff/mdac.toml $(CROSSING_BENCHES) --corner ss --at temp=85 --samples 0
	signoff sim signoff/mdac.toml $(CROSSING_BENCHES) --corner ff --at vdd=1.14 --samples 0

plots:
	$(PYTHON) tools/plots.py

clean:
	rm -rf build
