# dac8 build and sign-off

export PDK := ihp-sg13g2
export KLAYOUT_PATH := $(PDK_ROOT)/$(PDK)/libs.tech/klayout
# The package is taken from this folder, so a patched copy builds from its own sources.
export PYTHONPATH := $(CURDIR)

PYTHON ?= python3
MONOTRIM := $(PYTHON) -m monotrim.cli

.PHONY: all size netlist layout build signoff test pytest pending check-pdk

all: signoff

check-pdk:
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set"; exit 1; }
	@test -d "$(PDK_ROOT)/$(PDK)" || { echo "kit $(PDK) not found under PDK_ROOT"; exit 1; }

# sizing, a target of its own: the build reads design/dac8.json and never writes it
size: check-pdk
	$(MONOTRIM) size design/dac8.in.toml -o design/dac8.json --work build/size

netlist: check-pdk
	$(MONOTRIM) build design/dac8.json -o netlist

layout: check-pdk
	mkdir -p build/layout
	klayout -zz -r layout/dac8_msb.py

build: netlist layout

signoff: build
	signoff run signoff/dac8.toml

pytest:
	$(PYTHON) -m pytest -q tests

pending:
	@echo "Open items (signoff/pending):"
	@grep -Ev '^\s*(#|$$)' signoff/pending

test: signoff pytest
