CORNER ?= tt
CYCLES ?= 100
PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: sim sine sine-corners sine-frequencies crossings crossings-passives mismatch test pytest layout encoder logic flow power aperture model-check model-records signoff pending plots clean

# one run of the whole stage, from the stage bench under a name that no row of signoff/mdac.toml uses
RECORD := signoff sim signoff/datasheet/record.toml record --samples 0

sim: layout encoder
	$(RECORD) --corner $(CORNER) --at cycles=$(CYCLES) --out build/signoff/sim

# 0.48 V sine at 1.09375 MHz, 7 cycles in 64 samples after 10 at zero, SNDR and SFDR of the reconstruction
SINE := --at span=0 --at sine=0.24 --at cycles=74

sine: layout encoder
	$(RECORD) --corner $(CORNER) $(SINE) --out build/signoff/sine_$(CORNER)

sine-corners: layout encoder
	$(RECORD) --corner tt,ss,ff $(SINE) --out build/signoff/sine

# SNDR against input frequency at every corner: 1 to 31 cycles in 64 samples, 0.16 to 4.84 MHz
sine-frequencies: layout encoder
	$(RECORD) --corner tt,ss,ff $(SINE) --at sine_cycles=1,3,7,13,21,31 --out build/signoff/sine_frequencies

test: pytest layout encoder signoff

# gds of the drawn core, comparator and capacitor array, never committed
layout:
	$(KLAYOUT_PYTHON) layout/core.py build/layout/core.gds
	$(KLAYOUT_PYTHON) layout/comparator.py build/layout/comparator.gds
	$(KLAYOUT_PYTHON) layout/array.py build/layout/array.gds

# the encoder as Icarus runs it beside the stage through d_cosim
ENCODER := build/rtl/encoder.vvp

encoder: $(ENCODER)

$(ENCODER): rtl/encoder.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $<

# encoder bench and reset test, then the encoder through the OpenROAD flow
logic: encoder
	bash tb/logic.sh build/logic
	$(MAKE) flow

flow:
	bash flow/run.sh build/flow

# supply power of each block at every corner, for the datasheet
power: layout
	signoff sim signoff/datasheet/power.toml power --corner tt,ss,ff --samples 0 --out build/signoff/power

# sampling instants of the flash and the mdac, and the skew between them, at every corner and at ss
# with 85 C, with the full sweep of ramp offsets
aperture: layout
	signoff sim signoff/datasheet/aperture.toml aperture_sweep --corner tt,ss,ff --samples 0 --out build/signoff/aperture
	signoff sim signoff/datasheet/aperture.toml aperture_sweep --corner ss --at temp=85 --samples 0 --out build/signoff/aperture_ss_hot

# the stage model against the transistors at one corner, and its parameters in the run folder
model-check: layout
	signoff sim signoff/mdac.toml model --corner $(CORNER) --out build/signoff/model

# long records of the model on the parameters of a model-check run at the same corner
model-records:
	$(PYTHON) tools/model_records.py build/signoff/model/spec/model/$(CORNER)/model.params build/model/$(CORNER)

pytest:
	$(PYTHON) -m pytest -q tests

# The drawn cells' configurations run beside the stage's, whose rows keep every core busy for most of
# its run: one after another they took about 100 s of wall time before it, and beside it they take
# their few CPU minutes shared over the cores. The stage's output streams; each other log is printed
# once its run has ended, and make fails when any run fails.
BESIDE := $(filter-out signoff/mdac.toml,$(CONFIGS))

signoff: pending
	@mkdir -p build/logs; status=0; started=""; \
	for config in $(BESIDE); do \
		signoff run $$config > build/logs/$$(basename $$config .toml).log 2>&1 & \
		started="$$started $$!:$$config"; \
	done; \
	echo "signoff run signoff/mdac.toml"; \
	signoff run signoff/mdac.toml || status=1; \
	for entry in $$started; do \
		config=$${entry#*:}; \
		wait $${entry%%:*} || status=1; \
		echo "signoff run $$config"; \
		cat build/logs/$$(basename $$config .toml).log; \
	done; \
	exit $$status

pending:
	@echo "open items (signoff/pending):"
	@cat signoff/pending

# every bench once at the crossings that the supply and temperature ranges allow
BENCHES := ota_gain stability noise startup comparator linearity settling stage flash clockgen dac_logic switches

crossings: layout encoder
	signoff sim signoff/mdac.toml $(BENCHES) --corner ss --at temp=85 --samples 0 --out build/signoff/crossings_ss_hot
	signoff sim signoff/mdac.toml $(BENCHES) --corner ff --at vdd=1.14 --samples 0 --out build/signoff/crossings_ff_low

# passives against transistors at 1.14 V, from a configuration that make test never runs
crossings-passives: layout encoder
	signoff sim signoff/crossings/passives.toml $(BENCHES) --corner ss_bcs,ff_wcs --samples 0 --out build/signoff/crossings_passives

# the stage with every device's mismatch, 20 fixed-seed samples at tt
# the table is typed out even when a sample misses its row, and make then still ends in an error
mismatch: layout encoder
	signoff sim signoff/mdac.toml stage --corner tt --samples 20 --out build/signoff/mismatch; \
	status=$$?; $(PYTHON) tools/mismatch_table.py build/signoff/mismatch && exit $$status

plots:
	$(PYTHON) tools/plots.py

clean:
	rm -rf build
