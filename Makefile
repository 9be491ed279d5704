# ------------------------------------------------------------------------------
# Makefile                 build, benches and sign-off of dryquadsynth
# ------------------------------------------------------------------------------

CONFIG  := signoff/dryquadsynth.toml
CORNER  ?= tt
BENCH   ?= loop
JOBS    ?= $(shell nproc)
PYTHON3 ?= python3
VENV    := build/venv
PYTHON  := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all venv rtl test bench loop signoff pending clean

all: venv rtl

# ==============================================================================
# Tools
# ==============================================================================

venv: $(VENV)/.done

$(VENV)/.done: requirements.txt
	$(PYTHON3) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -r requirements.txt
	touch $@

rtl: venv build/rtl/modulator_cosim.vvp

build/rtl/modulator_cosim.vvp: rtl/modulator.sv benches/modulator_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -s modulator_cosim -o $@ rtl/modulator.sv benches/modulator_cosim.sv

# ==============================================================================
# Benches and tests
# ==============================================================================

test: all
	$(PYTHON) -m pytest -q tests

bench: all
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

loop: all
	signoff sim $(CONFIG) loop --corner $(CORNER)

signoff: all
	signoff run $(CONFIG) -j $(JOBS)

pending:
	@cat signoff/pending

clean:
	rm -rf build
