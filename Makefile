PYTHON ?= python3
CORNER ?= tt
CONFIGS := $(wildcard signoff/*.toml)
RUNS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all setup stimuli tables sizing chain test signoff check eye clean

all: stimuli

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

# BUILD
stimuli:
	$(PYTHON) -m juniper_rx.stimuli build/stimuli

tables:
	$(PYTHON) -m juniper_rx.tables --out build/tables

# long sweep; its result is recorded in doc/datasheet.rst
sizing:
	$(PYTHON) -m juniper_rx.sizing --out build/sizing --plot doc/sizing_snr.png

# long sweep of the CTLE over the chain corners; its result is recorded in doc/datasheet.rst
chain:
	$(PYTHON) -m juniper_rx.sizing --chain --out build/sizing

# MAIN JOB
eye: stimuli layout
	signoff sim signoff/juniper_rx.toml eye --corner $(CORNER)
	SIGNOFF_DIR=build/signoff/juniper_rx.sim.eye/spec/eye/$(CORNER) \
		$(PYTHON) -m juniper_rx.eye --order 7 --rate 1.25e9 --start 20n --plot doc/eye_$(CORNER).png

# TESTS
test:
	$(PYTHON) -m pytest -q tests

signoff: stimuli
	@status=0; for config in $(RUNS); do signoff run $$config || status=1; done; \
	echo "--- signoff/pending"; cat signoff/pending; exit $$status

check: test signoff

clean:
	rm -rf build

# RECORDS OUTSIDE CI
.PHONY: crossed mismatch300

# every block deck at the locked and crossed corners; writes doc/crossed_corners.rst
crossed:
	$(PYTHON) -m juniper_rx.crossed

# 300 samples of psrr and offset at slow_cold, about 50 minutes at 2 simulations at a time; writes doc/mismatch_300.rst
mismatch300:
	$(PYTHON) -m juniper_rx.mismatch

# LAYOUT
.PHONY: layout layout-png

layout:
	$(PYTHON) -m layout.core --out build/layout/rx_core.gds

layout-png: layout
	$(PYTHON) -m layout.png build/layout/rx_core.gds doc/layout.png

# signoff/rx_core.toml reads the drawn core
signoff: layout

# LOW LIGHT
# The eye at 5 uA average (0 to 10 uA PRBS-7) on the two samples with the least and the two with the
# most sink current at 0 uA, of the offset bench's 30 at slow_cold. About 9 minutes; not in CI.
.PHONY: eye_low_light

eye_low_light: stimuli
	signoff sim signoff/juniper_rx.toml offset --corner slow_cold --out build/low_light/offset
	$(PYTHON) -m juniper_rx.lowlight build/low_light/offset/spec/offset --out build/low_light/eye
