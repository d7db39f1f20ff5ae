# ==========================================================================
# Makefile: Sopsar build, benches and tests
# ==========================================================================
PYTHON ?= python3
.DEFAULT_GOAL := sine

SIGNOFF_CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all tables netlists test pytest signoff sine clean

all: tables netlists ctrl

# --------------------------------------------------------------------------
# Generated netlists
# --------------------------------------------------------------------------
netlists: cells/cdac.spice

cells/cdac.spice: tools/cdac_netlist.py
	$(PYTHON) tools/cdac_netlist.py --out $@

# --------------------------------------------------------------------------
# Sizing tables
# --------------------------------------------------------------------------
tables: build/tables/typ/gmid_nmos.csv

build/tables/typ/gmid_nmos.csv: tools/gmid.py
	$(PYTHON) tools/gmid.py --out build/tables

# --------------------------------------------------------------------------
# Controller co-simulation library
# --------------------------------------------------------------------------
.PHONY: ctrl

CTRL_RTL = rtl/sopsar_ctrl.sv rtl/sopsar_ctrl_cosim.sv

ctrl: build/ctrl/sopsar_ctrl.so

# vlnggen names its library after a .v source and finds none here, so the
# result (.so) is renamed.
build/ctrl/sopsar_ctrl.so: $(CTRL_RTL)
	rm -rf build/ctrl && mkdir -p build/ctrl
	cd build/ctrl && ngspice vlnggen -- --top-module sopsar_ctrl_cosim \
	  $(addprefix ../../,$(CTRL_RTL)) < /dev/null
	mv build/ctrl/.so $@

# --------------------------------------------------------------------------
# Benches and tests
# --------------------------------------------------------------------------
sine: all
	signoff sim signoff/sopsar.toml sine --corner typ

pytest:
	$(PYTHON) -m pytest -q tests

signoff: all
	@for config in $(SIGNOFF_CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

test: all pytest signoff

clean:
	rm -rf build
