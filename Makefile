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

.PHONY: all venv rtl layout extract test bench loop model budget standby signoff pending clean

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
# Control logic
# ==============================================================================

LOGIC_RTL := $(wildcard rtl/*.sv)
VLNGGEN   := /usr/local/share/ngspice/scripts/vlnggen

rtl: build/rtl/synth_ctrl_cosim.so build/rtl/synth_ctrl.lint

build/rtl/synth_ctrl.lint: $(LOGIC_RTL)
	mkdir -p build/rtl
	verilator --lint-only -Wall -Irtl --top-module synth_ctrl $(LOGIC_RTL)
	yosys -q -l build/rtl/synth_ctrl.yosys.log -p "read_slang $(LOGIC_RTL) --top synth_ctrl; synth -top synth_ctrl; select -assert-none t:\$$dlatch t:\$$_DLATCH_*"
	touch $@

# vlnggen names the library after the first .v source, and these are .sv, so
# it comes out as .so and is renamed.
build/rtl/synth_ctrl_cosim.so: $(LOGIC_RTL) benches/synth_ctrl_cosim.sv
	rm -rf build/rtl/cosim
	mkdir -p build/rtl/cosim
	cd build/rtl/cosim && ngspice -b $(VLNGGEN) -- --build-jobs 1 --top-module synth_ctrl_cosim \
	    $(addprefix ../../../,$(LOGIC_RTL)) ../../../benches/synth_ctrl_cosim.sv > vlnggen.log 2>&1
	mv build/rtl/cosim/.so $@

# ==============================================================================
# Behavioural model
# ==============================================================================

all: build/model/qvco_phase.osdi

build/model/qvco_phase.osdi: model/qvco_phase.va
	mkdir -p build/model
	openvaf $< -o $@

standby: all
	signoff sim $(CONFIG) standby --corner $(CORNER)

# ==============================================================================
# Drawn QVCO core
# ==============================================================================

PDK_ROOT ?= /opt/pdk
KLAYOUT  := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

all: layout extract

layout: build/layout/qvco_core.gds doc/plots/qvco_core_layout.png

build/layout/qvco_core.gds: layout/qvco_core.py
	mkdir -p build/layout
	rm -f $@
	$(KLAYOUT) -rd out=$@ -r layout/qvco_core.py

doc/plots/qvco_core_layout.png: build/layout/qvco_core.gds doc/plot_layout.py
	$(KLAYOUT) -rd gds=$< -rd png=$@ -r doc/plot_layout.py

# Magic's netlist holds every finger and resistor segment apart, which costs
# the benches two to three times the schematic's time, so they simulate the
# merged one.
extract: build/layout/qvco_core.pex.spice

build/layout/qvco_core.pex.spice: build/layout/qvco_core.gds circuits/qvco_core.spice layout/reduce_extraction.py
	signoff extract signoff/qvco_core.toml -D core_netlist= --out build/signoff/extract qvco_core
	python3 layout/reduce_extraction.py build/extracted/qvco_core.spice $@

# ==============================================================================
# Benches and tests
# ==============================================================================

test: all
	$(PYTHON) -m pytest -q tests

bench: all
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

loop: all
	signoff sim $(CONFIG) loop --corner $(CORNER)

model: all
	signoff sim $(CONFIG) model --corner $(CORNER)

budget: all
	$(PYTHON) doc/plot_budget.py build/signoff/dryquadsynth.sim.model/spec/model/tt

signoff: all
	signoff run $(CONFIG) -j $(JOBS)

pending:
	@cat signoff/pending

clean:
	rm -rf build
