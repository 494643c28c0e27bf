# dac8 build and sign-off

export PDK := ihp-sg13g2
export KLAYOUT_PATH := $(PDK_ROOT)/$(PDK)/libs.tech/klayout
# The package is taken from this folder, so a patched copy builds from its own sources.
export PYTHONPATH := $(CURDIR)

# A fault copy that signoff builds inherits MONOTRIM_VENV, so it uses this venv and does not make its own.
MONOTRIM_VENV ?= $(CURDIR)/.venv
export MONOTRIM_VENV
# signoff runs the benches' post scripts with the python3 it finds on PATH.
export PATH := $(MONOTRIM_VENV)/bin:$(PATH)
PYTHON := $(MONOTRIM_VENV)/bin/python
INSTALLED := $(MONOTRIM_VENV)/.installed
MONOTRIM := $(PYTHON) -m monotrim.cli
TOOLS := ngspice klayout magic netgen iverilog verilator yosys c++ make signoff

.PHONY: all venv check-tools check-pdk fit size check rtl netlist layout build signoff mc test pytest pending

all: signoff

# Python packages, installed once when the venv is missing
$(INSTALLED):
	python3 -m venv $(MONOTRIM_VENV)
	$(PYTHON) -m pip install -q --upgrade pip
	$(PYTHON) -m pip install -q -e ".[test]"
	touch $@

venv: $(INSTALLED)

check-tools:
	@for tool in $(TOOLS); do \
	  command -v $$tool >/dev/null || { echo "$$tool is not on PATH, and the project needs it (see README)"; exit 1; }; \
	done

check-pdk:
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set"; exit 1; }
	@test -d "$(PDK_ROOT)/$(PDK)" || { echo "kit $(PDK) not found under PDK_ROOT"; exit 1; }

# matching fit, rerun by hand when the kit changes: it rewrites the committed json and plot
FIT_WORKERS ?= 2
fit: check-pdk $(INSTALLED)
	$(MONOTRIM) fit design/sg13_hv_nmos_fit.in.toml -o design/sg13_hv_nmos_fit.json \
	  --plot doc/matching_fit.png --work build/fit --workers $(FIT_WORKERS)

# sizing, a target of its own: the build reads design/dac8.json and never writes it
size: check-pdk $(INSTALLED)
	$(MONOTRIM) size design/dac8.in.toml -o design/dac8.json --work build/size

# relations against brute force and the proof, about 15 s: rewrites design/relations.json and the plots of doc/relations.rst
check: check-pdk $(INSTALLED)
	$(MONOTRIM) check design/relations.in.toml -o design/relations.json --plots doc --work build/check

# Verilator library of the decoder for d_cosim, from relative paths, so that a patched copy builds its own.
# vlnggen works in the current folder and exits 0 when Verilator fails, so the old library goes first
# and the new one must be there after.
DECODER_LIBRARY := build/rtl/dac8_decoder.so

$(DECODER_LIBRARY): rtl/dac8_decoder.v
	rm -rf build/rtl
	mkdir -p build/rtl
	cd build/rtl && ngspice vlnggen ../../rtl/dac8_decoder.v > vlnggen.log 2>&1 || { cat vlnggen.log; exit 1; }
	@test -f $@ || { cat build/rtl/vlnggen.log; echo "vlnggen did not build $@"; exit 1; }

rtl: check-tools $(DECODER_LIBRARY)

netlist: check-pdk $(INSTALLED)
	$(MONOTRIM) build design/dac8.json -o netlist

# The kit's PCell library writes its preprocessed modules under fixed names in the temporary folder
# and deletes them after loading, so two KLayout runs at once (the builds of two faults) broke each
# other in CI. Each build folder gets a temporary folder of its own.
LAYOUT_TMP := $(CURDIR)/build/layout/tmp

layout: check-pdk check-tools
	mkdir -p build/layout $(LAYOUT_TMP)
	TMPDIR=$(LAYOUT_TMP) klayout -zz -r layout/dac8_msb.py

build: check-tools rtl netlist layout

signoff: build
	signoff run signoff/dac8.toml

# Monte Carlo of the static bench at tt on the schematic, outside make test
MC_WORKERS ?= $(shell nproc)
MC_SAMPLES ?= 500
MC_RUNS := build/mc/signoff

# signoff sim empties its output folder, and its default is the sign-off's own build/signoff/dac8,
# so the runs go elsewhere. It exits 1 while the calibrated rows print no figure, so we let that
# pass and have monotrim.mc check every sample's figures.
mc: rtl netlist
	signoff sim signoff/dac8.toml static --corner tt --schematic --samples $(MC_SAMPLES) -j $(MC_WORKERS) \
	  --out $(MC_RUNS) || test $$? -eq 1
	$(PYTHON) -m monotrim.mc $(MC_RUNS)/spec/static --samples $(MC_SAMPLES) --design design/dac8.json --out build/mc

pytest: $(INSTALLED)
	$(PYTHON) -m pytest -q tests

pending:
	@echo "Open items (signoff/pending):"
	@grep -Ev '^\s*(#|$$)' signoff/pending

# pytest holds the committed relations.json against a fresh run, so it goes before check rewrites it
test: signoff pytest check
