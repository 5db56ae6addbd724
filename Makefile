# Receive lane: channel, benches, sign-off

VENV := build/venv
STAMP := $(VENV)/.installed
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export PYTHONPATH := $(CURDIR)
CORNER ?= tt

.PHONY: all venv channel layout lane model logic test unit signoff pending plots clean

all: channel

# PYTHON ENVIRONMENT
$(STAMP): requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

venv: $(STAMP)

# GENERATED SOURCES
channel/channel.spice: channel/gen_channel.py | $(STAMP)
	python3 channel/gen_channel.py

channel: channel/channel.spice

# THE DRAWN BLOCK: ring_stage's GDS, its extraction (signoff extract runs Magic and the match)
# and the extracted netlist with parallel fingers merged, which every bench simulates
GDS := build/gds/ring_stage.gds
EXTRACTED := build/extracted/ring_stage.merged.spice

$(GDS): layout/ring_stage.py | $(STAMP)
	python3 layout/ring_stage.py $@

$(EXTRACTED): $(GDS) layout/merge_fingers.py analog/ring_stage.spice signoff/ring_stage.toml
	signoff extract -D merged= --to build/magic signoff/ring_stage.toml ring_stage
	python3 layout/merge_fingers.py build/magic/ring_stage.spice $@

layout: $(EXTRACTED)

# the committed plot of the drawn stage
doc/plots/ring_stage_layout.png: layout/ring_stage.py | $(STAMP)
	python3 layout/ring_stage.py build/gds/plot.gds --png $@

# MAIN JOB: THE LANE AT ONE CORNER. signoff sim exits 1 while a row it prints is missed (each such row is in
# signoff/pending); the eye plot is copied all the same, and a bench that made none fails here too
lane: channel layout
	@status=0; signoff sim signoff/lane.toml lane --corner $(CORNER) || status=$$?; \
	cp build/signoff/lane.sim.lane/spec/lane/$(CORNER)/eye_ctle_$(CORNER).png doc/plots/ || status=1; \
	exit $$status

# THE MODEL ALONE AT ONE CORNER: block runs, statistical eye, loop
model: channel layout
	@status=0; signoff sim signoff/lane.toml model --corner $(CORNER) || status=$$?; \
	if [ "$(CORNER)" = tt ]; then \
	  cp $(addprefix build/signoff/lane.sim.model/spec/model/tt/,training_tt.png model_eye_tt.png bathtub_tt.png) \
	    doc/plots/ || status=1; \
	fi; exit $$status

# THE LOGIC BENCH ALONE: RTL in Icarus around the model, and the reset test
logic: venv layout
	signoff sim signoff/lane.toml logic

# THE LOGIC THROUGH THE KIT'S STOCK OPENROAD FLOW: slack at the slow and fast libraries, route violations
.PHONY: flow flow-inputs
flow: venv
	signoff sim signoff/lane.toml flow

# the committed plot of the routed logic, from the last `make flow` run's GDS
doc/plots/logic_layout.png:
	python3 benches/flow.py plot build/signoff/lane.sim.flow/spec/flow/tt/orfs

# clock-to-output of the retimer and the signal detect at each corner, typed into flow/constraint.sdc
flow-inputs: venv
	for corner in tt ss ff; do \
	  signoff sim signoff/extra/flow_inputs.toml retimer strobe --corner $$corner --out build/flow/inputs_$$corner || exit 1; \
	done

# TESTS
unit: channel
	python3 -m pytest -q tests

signoff: channel layout
	@status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml|*.benches.toml) continue;; esac; \
	  signoff run $$config || status=1; \
	done; exit $$status

# CROSSED CORNERS, OUTSIDE CI: short benches once at each, table in doc/corners_extra.rst
.PHONY: corners-extra
corners-extra: channel layout
	python3 benches/corners_extra.py

# SUPPLY-RIPPLE SWEEP, OUTSIDE CI: the model at each corner, three lane runs at tt (10 MHz, 100 MHz, none);
# doc/ripple.rst and doc/plots/ripple_sweep.png
.PHONY: ripple
ripple: channel layout
	python3 benches/ripple.py

# THE REFERENCE LOOP ALONE ON TRANSISTORS AT tt, BESIDE THE MODEL, OUTSIDE CI: doc/ref_lock.rst
.PHONY: ref-lock
ref-lock: channel layout
	python3 benches/ref_lock.py report

# REACH, OUTSIDE CI: the model's margin against channel loss (6-20 dB at 1 GHz) at tt and ss, and one
# transistor lane at tt at the largest loss held; doc/reach.rst and doc/plots/reach.png
.PHONY: reach
reach: channel layout
	python3 benches/reach.py

# LOOP VALUES, OUTSIDE CI: Icp, R, C1 and C1/C2 scanned on the sampled model from the model bench's logs at tt, ss
# and ff (make model CORNER=... first, or a signoff run's build/signoff/lane/spec/model); doc/loop_values.rst
.PHONY: loop-values
loop-values: venv
	python3 benches/loop_values.py --logs $(or $(LOGS),build/signoff/lane.sim.model/spec/model)

# THE SAMPLER'S APERTURE AND DECISION DELAY UNDER THE CONVERTERS' EDGES, OUTSIDE CI: the eight corners side by
# side, one thread each; octet/lanetiming.py types the figures (APERTURE, Q_DELAY)
APERTURE_CORNERS := tt ss ff ff_hot ff_hot_low ss_cold ss_bcs ff_wcs
.PHONY: aperture
aperture: channel layout
	@mkdir -p build/signoff; status=0; pids=""; \
	for corner in $(APERTURE_CORNERS); do \
	  signoff sim signoff/extra/aperture.toml aperture --corner $$corner --out build/signoff/aperture_$$corner \
	    > build/signoff/aperture_$$corner.log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	cat $(foreach corner,$(APERTURE_CORNERS),build/signoff/aperture_$(corner).log); exit $$status

# THE LANE WITH ITS PUMP OFF AT tt, OUTSIDE CI: the open loop's phase drift beside the closed loop's pull-in
.PHONY: lane-open
lane-open: channel layout
	signoff sim signoff/extra/lane_open.toml lane_open --corner tt --out build/signoff/lane_open

pending:
	@echo "Open items (signoff/pending):"; cat signoff/pending

test: unit signoff pending

clean:
	rm -rf build
