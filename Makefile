PYTHON ?= python3
CORNER ?= tt
CONFIGS := $(wildcard signoff/*.toml)
RUNS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all setup stimuli tables sizing test signoff check eye clean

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

# MAIN JOB
eye: stimuli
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
