PYTHON ?= python3
CORNER ?= tt
CONFIGS := $(wildcard signoff/*.toml)
RUNS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all setup stimuli tables sizing chain model test signoff check eye clean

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

# the CTLE's feedback gates and Gm1 over the supply and temperature box at each process, about 3
# minutes at 6 simulations at a time; its result is recorded in doc/datasheet.rst
chain:
	$(PYTHON) -m juniper_rx.sizing --chain --out build/sizing --workers 6

# behavioural model, compiled from source
model: build/model/juniper_rx.osdi

build/model/juniper_rx.osdi: model/juniper_rx.va
	mkdir -p build/model
	openvaf $< -o $@

# MAIN JOB
# Away from tt the sim also holds the tt-only power row at that corner and exits 1; the plot is
# still drawn, and the exit status kept.
eye: stimuli layout
	signoff sim signoff/juniper_rx.toml eye --corner $(CORNER); status=$$?; \
	SIGNOFF_DIR=build/signoff/juniper_rx.sim.eye/spec/eye/$(CORNER) \
		$(PYTHON) -m juniper_rx.eye --pattern prbs7_1g25 --plot doc/eye_$(CORNER).png \
		&& exit $$status

# TESTS
test:
	$(PYTHON) -m pytest -q tests

signoff: stimuli model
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

# 300 samples of psrr and offset at each corner of MISMATCH_CORNERS, about 25 minutes a corner at 6
# simulations at a time; writes doc/mismatch_300_CORNER.rst
MISMATCH_CORNERS ?= slow_cold fast_hot
MISMATCH_JOBS ?= 6

mismatch300:
	for corner in $(MISMATCH_CORNERS); do \
		$(PYTHON) -m juniper_rx.mismatch --corner $$corner --jobs $(MISMATCH_JOBS) || exit 1; \
	done

# DATASHEET PLOTS
# trim, psrr and the model bench at the locked corners on the extracted core, then the plots in
# doc/; about 11, 6 and 8 minutes at 2 simulations at a time
.PHONY: plots

plots: layout model
	signoff sim signoff/juniper_rx.toml trim --corner tt,slow_cold,fast_hot -j 1 --out build/plots/trim
	signoff sim signoff/juniper_rx.toml psrr --corner tt,slow_cold,fast_hot -j 2 --out build/plots/psrr
	signoff sim signoff/juniper_rx.toml model --corner tt,slow_cold,fast_hot -j 1 --out build/plots/model
	$(PYTHON) -m juniper_rx.plots response --runs build/plots/trim --out doc/response.png
	$(PYTHON) -m juniper_rx.plots noise --runs build/plots/trim --out doc/noise_density.png
	$(PYTHON) -m juniper_rx.plots psrr --runs build/plots/psrr --out doc/psrr.png
	$(PYTHON) -m juniper_rx.plots model --runs build/plots/model --out doc/model_response.png

# DATASHEET TABLES
# from a whole run of signoff/juniper_rx.toml; RUN names it in the generated files
RUN ?= signoff run signoff/juniper_rx.toml
.PHONY: datasheet

datasheet:
	$(PYTHON) -m juniper_rx.datasheet --runs build/signoff/juniper_rx/spec --name "$(RUN)" --out doc/

# CONTROL REGISTER
# stock OpenROAD flow of rx_ctrl at the slow and fast corners, about 2 minutes; output in build/flow
.PHONY: flow

flow:
	$(PYTHON) -m juniper_rx.flow --run

# LAYOUT
.PHONY: layout layout-png

layout:
	$(PYTHON) -m layout.core --out build/layout/rx_core.gds

layout-png: layout
	$(PYTHON) -m layout.png build/layout/rx_core.gds doc/layout.png

# signoff/rx_core.toml reads the drawn core
signoff: layout

# RAIL DROP
# The offset bench's operating points at fast_hot on rx_core extracted with its wire resistance,
# beside the same bench on the capacitance-only extraction; writes doc/ir_drop.rst. About a minute;
# not in CI, which extracts capacitance only.
.PHONY: ir

ir: layout
	$(PYTHON) -m juniper_rx.ir

# LOW LIGHT
# The eye at 5 uA average (0 to 10 uA PRBS-7) on the two samples with the least and the two with the
# most sink current at 0 uA, of the offset bench's 30 at slow_cold. About 9 minutes; not in CI.
.PHONY: eye_low_light

eye_low_light: stimuli
	signoff sim signoff/juniper_rx.toml offset --corner slow_cold --out build/low_light/offset
	$(PYTHON) -m juniper_rx.lowlight build/low_light/offset/spec/offset --out build/low_light/eye
