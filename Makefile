# laisense build

ROOT          := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
DECIMATOR_DIR := $(ROOT)/build/decimator
DECIMATOR_LIB := $(DECIMATOR_DIR)/laisense_decimator.so
DECIMATOR_RTL := $(ROOT)/rtl/laisense_decimator_cosim.sv $(ROOT)/rtl/laisense_decimator.sv
VENV          := $(ROOT)/build/venv
CORE_MAG      := $(ROOT)/build/layout/laisense_core.mag
MAGICRC        = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE    ?= /opt/eda/bin/python
PYTHON        ?= python3
CONFIG        := signoff/laisense.toml
CORE_CONFIG   := signoff/laisense_core.toml
IIN           ?= 50u
JOBS          ?= 4

.PHONY: all typ corners crossings records test pytest signoff clean layout pex model rtl sta envelope plots

all: $(DECIMATOR_LIB) $(CORE_MAG)

# Build the decimator for d_cosim
# vlnggen names its output after a .v argument. With only .sv sources it
# writes .so and _obj_dir, and it exits with 0 even when Verilator fails,
# so the library is checked for and renamed here.
$(DECIMATOR_LIB): $(DECIMATOR_RTL)
	rm -rf $(DECIMATOR_DIR)
	mkdir -p $(DECIMATOR_DIR)
	cd $(DECIMATOR_DIR) && ngspice vlnggen -- --top-module laisense_decimator_cosim $(DECIMATOR_RTL) < /dev/null
	test -f $(DECIMATOR_DIR)/.so
	mv $(DECIMATOR_DIR)/.so $@

# Draw the core from its script
$(CORE_MAG): layout/core.tcl
	test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set"; exit 1; }
	mkdir -p $(ROOT)/build
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl < /dev/null > build/layout.log 2>&1 || { tail -20 build/layout.log; exit 1; }
	test -f $@

# Draw the core, check DRC and LVS, and plot it
layout: $(CORE_MAG)
	signoff run $(CORE_CONFIG) --only drc,lvs
	$(PYTHON_EXE) layout/plot.py

# Extract the core and run its benches on the extraction at every corner
pex: all
	signoff extract $(CORE_CONFIG) laisense_core
	signoff run $(CORE_CONFIG) --only pex,spec
	signoff sim $(CONFIG) sense noise stab_rgc --corner tt,ss_cold,ff_hot

# Run the channel at 27 C and 1.8 V for one current
# The current and the kit are checked before anything is built.
typ:
	$(PYTHON) tools/run_typ.py --iin='$(IIN)' --check
	$(MAKE) --no-print-directory $(DECIMATOR_LIB)
	$(PYTHON) tools/run_typ.py --iin='$(IIN)'

# Run every bench at the three corners, with the mismatch samples
# Every run goes ahead after a failure, doc/corners.md records them all, and the target
# fails at the end if any run did.
corners: all
	$(PYTHON) tools/sweep.py corners -j $(JOBS)

# Run each block's short bench at the crossings of the ranges
crossings: all
	$(PYTHON) tools/sweep.py crossings -j $(JOBS)

# Record the overload steps and the wake-up after a long power-down
records: all
	$(PYTHON) tools/sweep.py records -j $(JOBS)

# Test the measurement code, then sign off
test: pytest signoff

$(VENV)/bin/pytest:
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet pytest==9.2.0

pytest: $(VENV)/bin/pytest
	$(VENV)/bin/pytest -v tests

signoff: all
	signoff run $(CONFIG)
	signoff run $(CORE_CONFIG)
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# Run the decimator bench and its reset test in Icarus
# +strict makes each testbench exit with an error on a nonzero count. signoff runs them
# without it, because it reads the count itself.
rtl:
	sh tb/run.sh rtl +strict
	sh tb/run.sh reset +strict

# Route the decimator with ORFS and time it at the slow and fast corners
sta:
	flow/run.sh

# Run the model bench at every corner
# Each corner runs the block benches and the channel on the extracted core, about half an
# hour of one core each.
model: all
	signoff sim $(CONFIG) model --corner tt,ss_cold,ff_hot

# Record the word under a random envelope on the model
# PARAMETERS may name the parameter file that the model bench writes at a corner.
PARAMETERS ?= tests/cases/envelope_nominal_parameters.txt

envelope:
	$(PYTHON) tools/envelope.py --parameters $(PARAMETERS) --run build/envelope

# Plot the datasheet's figures from finished runs
# matplotlib is kept in a venv of its own, so the test venv stays small.
PLOT_VENV     := $(ROOT)/build/plot_venv
CHANNEL_RUNS  ?= $(wildcard build/corners/channel_*/spec/channel/*)
WAKE_RUN      ?= $(firstword $(filter %/tt,$(CHANNEL_RUNS)))
MODEL_POINTS  ?=
NOISE_DENSITY ?= $(wildcard build/corners/noise_tt/spec/noise/tt_temp_*/noise_density.txt)
SUPPLY_RUNS   ?= $(wildcard build/corners/supply_*/spec/supply/*)

$(PLOT_VENV)/.matplotlib:
	$(PYTHON) -m venv $(PLOT_VENV)
	$(PLOT_VENV)/bin/pip install --quiet matplotlib==3.10.9
	touch $@

plots: $(PLOT_VENV)/.matplotlib
	$(PLOT_VENV)/bin/python tools/plot_datasheet.py --out doc/plots \
	  --channel $(CHANNEL_RUNS) --wake $(WAKE_RUN) $(if $(MODEL_POINTS),--model $(MODEL_POINTS)) \
	  --noise $(NOISE_DENSITY) --supply $(SUPPLY_RUNS)

clean:
	rm -rf $(ROOT)/build
