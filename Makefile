# laisense build

ROOT          := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
DECIMATOR_DIR := $(ROOT)/build/decimator
DECIMATOR_LIB := $(DECIMATOR_DIR)/laisense_decimator.so
DECIMATOR_RTL := $(ROOT)/rtl/laisense_decimator_cosim.sv $(ROOT)/rtl/laisense_decimator.sv
VENV          := $(ROOT)/build/venv
PYTHON        ?= python3
CONFIG        := signoff/laisense.toml
IIN           ?= 50u

.PHONY: all typ corners test pytest signoff clean layout pex model rtl sta envelope

all: $(DECIMATOR_LIB)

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

# Run the channel at 27 C and 1.8 V for one current
typ: $(DECIMATOR_LIB)
	$(PYTHON) tools/run_typ.py --iin='$(IIN)'

# Run every bench at the three corners, with the mismatch samples
corners: $(DECIMATOR_LIB)
	for bench in channel sense noise powerdown stab_int stab_rgc; do \
	  for corner in tt ss_cold ff_hot; do \
	    signoff sim $(CONFIG) $$bench --corner $$corner || exit 1; \
	  done; \
	done
	signoff sim $(CONFIG) mismatch --corner tt --samples 30

# Test the measurement code, then sign off
test: pytest signoff

$(VENV)/bin/pytest:
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet pytest==9.2.0

pytest: $(VENV)/bin/pytest
	$(VENV)/bin/pytest -v tests

signoff: $(DECIMATOR_LIB)
	signoff run $(CONFIG)
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# Parts not built yet
layout pex model rtl sta envelope:
	@echo "make $@: not built yet, see signoff/pending"
	@exit 1

clean:
	rm -rf $(ROOT)/build
