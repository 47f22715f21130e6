# bhalane make targets
CORNER ?= tt
CONFIG := signoff/bhalane.toml
JOBS ?= 6
PYTHON ?= python3

.PHONY: all test unit signoff lane plots views floorplan wires crossed clean

all: test

test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

# the floorplan's include is built afresh, so the tool can hold the committed one to it
signoff:
	$(PYTHON) floorplan/floorplan.py --include build/floorplan/floorplan_loads.sp
	signoff run $(CONFIG)

lane:
	signoff sim $(CONFIG) lane --corner $(CORNER)

plots:
	$(PYTHON) benches/plots_channel.py
	$(PYTHON) benches/plots_eye.py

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
