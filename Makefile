# bhalane make targets
CORNER ?= tt
CONFIG := signoff/bhalane.toml
JOBS ?= 6
PYTHON ?= python3

.PHONY: all test unit signoff lane flow-tools plots plots-lane views floorplan wires crossed clean \
        bathtub datasheet signoff-values tracking serializer

all: test

# First use on a fresh machine installs the Debian and PyPI packages the project needs, then
# checks for the tools that come with the machine image. The stamp keeps it to once.
APT_PACKAGES := git rsync
SETUP := build/setup.stamp
IMAGE_TOOLS := ngspice iverilog vvp signoff
FLOW_TOOLS := yosys openroad

$(SETUP): requirements.txt
	@missing=$$(for package in $(APT_PACKAGES); do dpkg -s $$package >/dev/null 2>&1 || echo $$package; done); \
	if [ -n "$$missing" ]; then apt-get update -qq && apt-get install -y -qq $$missing; fi
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@for tool in $(IMAGE_TOOLS); do \
	  command -v $$tool >/dev/null || { echo "setup: $$tool is not installed" >&2; exit 1; }; \
	done
	@[ -n "$$PDK_ROOT" ] && [ -d "$$PDK_ROOT/asap7" ] || { echo "setup: PDK_ROOT has no asap7" >&2; exit 1; }
	mkdir -p build && touch $@

# The flow bench also needs OpenROAD-flow-scripts with the asap7 platform
flow-tools:
	@for tool in $(FLOW_TOOLS); do \
	  command -v $$tool >/dev/null || { echo "setup: $$tool is not installed" >&2; exit 1; }; \
	done
	@[ -n "$$FLOW_HOME" ] && [ -f "$$FLOW_HOME/Makefile" ] && [ -d "$$FLOW_HOME/platforms/asap7" ] \
	  || { echo "setup: FLOW_HOME has no OpenROAD flow with the asap7 platform" >&2; exit 1; }

test: $(SETUP) flow-tools
	$(MAKE) unit
	$(MAKE) signoff

unit: $(SETUP)
	$(PYTHON) -m pytest -q tests

# the floorplan's include is built afresh, so the tool can hold the committed one to it
signoff: $(SETUP)
	$(PYTHON) floorplan/floorplan.py --include build/floorplan/floorplan_loads.sp
	signoff run $(CONFIG)

lane: $(SETUP)
	signoff sim $(CONFIG) lane --corner $(CORNER)

# The statistical eye reuses the ss model run of make bathtub, and the training trace the
# logic bench's own run of the ss case.
plots: build/bathtub/ss/model.json build/logic/training_trace.json
	$(PYTHON) benches/plots_channel.py
	$(PYTHON) benches/plots_statistical_eye.py --model build/bathtub/ss/model.json
	$(PYTHON) benches/plots_training.py build/logic/training_trace.json

build/bathtub/%/model.json:
	$(PYTHON) -m bhalane.model --corner $* --folder build/bathtub/$* --json $@

build/logic/training_trace.json:
	$(PYTHON) benches/logic.py

# Pad eyes from whole-lane runs, about 12 CPU minutes a corner
LANE_CORNERS := tt ss ff
plots-lane:
	for corner in $(LANE_CORNERS); do \
	  signoff sim $(CONFIG) lane --corner $$corner --out build/plots/lane_$$corner || exit 1; \
	  $(PYTHON) benches/plots_eye.py --corner $$corner \
	    --folder build/plots/lane_$$corner/spec/lane/$$corner/lane || exit 1; \
	done

clean:
	rm -rf build

# Long-net loads from the floorplan, its drawing, and the area of each die's slice
floorplan:
	$(PYTHON) floorplan/floorplan.py --include analog/floorplan_loads.sp \
	  --gds build/floorplan/floorplan.gds --plot doc/plots/floorplan.png

# Training views that the logic bench reads, written by the model from block benches at each corner
views:
	for corner in tt ss ff; do \
	  $(PYTHON) -m bhalane.model --corner $$corner --folder build/views/$$corner \
	    --training-view tests/cases/training_view_$$corner.json || exit 1; \
	done

# Every bench at every corner with wire loads as drawn and doubled; the lane trains again at each.
# The driver's DC impedance, the channel table and the RTL carry no wire load, so they sit out.
WIRE_BENCHES := lane delay comparator calibration sampling model offset trim_dac
# The table is written even when a row misses, and the target then fails.
wires:
	signoff sim $(CONFIG) $(WIRE_BENCHES) --corner tt,ss,ff --at wire_scale=1,2 -j $(JOBS) \
	  --out build/wires; status=$$?; \
	$(PYTHON) benches/wire_sweep.py build/wires --write doc/wire_sweep.md && exit $$status

# Each block's shortest bench at the crossed corners: ss cold, ff hot at low supply, passives against devices
crossed:
	$(PYTHON) benches/crossed.py -j $(JOBS)

# The serializer bench from four reset releases and all eight divider starts at tt, ss, ff, ss with
# doubled wires, ss 0 C and ff 105 C 0.665 V: 72 runs of about 2 to 3 CPU minutes each
serializer:
	$(PYTHON) benches/blocks/tx_serializer_tb.py --conditions --jobs $(JOBS) --folder build/serializer

# Trained at ss 0 C and run at ss, trained at ff 105 C 0.665 V and run at ff, margins without and
# with mission-mode tracking. It measures the blocks at four conditions and runs the RTL twice
# for each crossing, which is too dear for CI.
tracking:
	$(PYTHON) benches/tracking.py --out build/tracking

# Bathtubs at the three corners from fresh model runs, about 6 CPU minutes a corner
bathtub:
	mkdir -p build/bathtub
	git describe --always --dirty=" with local changes" > build/bathtub/commit.txt
	for corner in tt ss ff; do \
	  $(PYTHON) -m bhalane.model --corner $$corner --folder build/bathtub/$$corner \
	    --json build/bathtub/$$corner/model.json || exit 1; \
	done
	$(PYTHON) benches/bathtub.py build/bathtub

# The datasheet reads the last sign-off run when there is one, else doc/signoff_values.csv
datasheet:
	$(PYTHON) -m bhalane.datasheet

# Keeps the values of the last sign-off run as the datasheet's record
signoff-values:
	test -f build/signoff/bhalane/spec/values.csv
	(echo "# spec/values.csv of the last sign-off run in this tree, copied at commit $$(git rev-parse --short HEAD)"; \
	  cat build/signoff/bhalane/spec/values.csv) > doc/signoff_values.csv
