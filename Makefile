CORNER ?= tt
CYCLES ?= 100
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: sim test pytest signoff pending clean

sim:
	signoff sim signoff/mdac.toml stage --corner $(CORNER) --at cycles=$(CYCLES)

test: pytest signoff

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

clean:
	rm -rf build
