# Receive lane: channel, benches, sign-off

VENV := build/venv
STAMP := $(VENV)/.installed
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export PYTHONPATH := $(CURDIR)
CORNER ?= tt

.PHONY: all venv channel lane model logic test unit signoff pending plots clean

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

# MAIN JOB: THE LANE AT ONE CORNER
lane: channel
	signoff sim signoff/lane.toml lane --corner $(CORNER)
	cp build/signoff/lane.sim.lane/spec/lane/$(CORNER)/eye_ctle_$(CORNER).png doc/plots/
	if [ "$(CORNER)" = tt ]; then \
	  cp build/signoff/lane.sim.lane/spec/lane/tt/model_eye_tt.png build/signoff/lane.sim.lane/spec/lane/tt/bathtub_tt.png doc/plots/; \
	fi

# THE MODEL ALONE AT ONE CORNER: block runs, statistical eye, loop
model: channel
	signoff sim signoff/lane.toml model --corner $(CORNER)
	if [ "$(CORNER)" = tt ]; then cp build/signoff/lane.sim.model/spec/model/tt/training_tt.png doc/plots/; fi

# THE LOGIC BENCH ALONE: RTL in Icarus around the model, and the reset test
logic: venv
	signoff sim signoff/lane.toml logic

# TESTS
unit: channel
	python3 -m pytest -q tests

signoff: channel
	@status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  signoff run $$config || status=1; \
	done; exit $$status

# CROSSED CORNERS, OUTSIDE CI: short benches once at each, table in doc/corners_extra.rst
.PHONY: corners-extra
corners-extra: channel
	python3 benches/corners_extra.py

pending:
	@echo "Open items (signoff/pending):"; cat signoff/pending

test: unit signoff pending

clean:
	rm -rf build
