# bhalane make targets
CORNER ?= tt
CONFIG := signoff/bhalane.toml
PYTHON ?= python3

.PHONY: all test unit signoff lane plots clean

all: test

test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

lane:
	signoff sim $(CONFIG) lane --corner $(CORNER)

plots:
	$(PYTHON) benches/plots_channel.py
	$(PYTHON) benches/plots_eye.py

clean:
	rm -rf build
