# ---------------------------------------------------------------------------
# Makefile  build and sign off the comparator bank
# ---------------------------------------------------------------------------

PYTHON ?= python3
export PYTHONPATH := $(CURDIR)

.PHONY: all build test unit rings signoff views clean

all: build

build:
	$(PYTHON) -m blocks.build --out build

views: build
	cp build/netlist/*.spice views/netlist/

unit: build
	$(PYTHON) -m pytest -q tests

rings: build
	$(PYTHON) -m oriel.checks.rings build/gds/*.gds

# Signoff runs even when it fails, so that the pending list is always printed.
signoff: build
	status=0; signoff run signoff/cmpbank.toml || status=$$?; \
	echo "--- signoff/pending"; cat signoff/pending; exit $$status

test: unit rings signoff

clean:
	rm -rf build
