# ==========================================================================
# Makefile: Sopsar build, benches and tests
# ==========================================================================
PYTHON ?= python3
.DEFAULT_GOAL := sine

SIGNOFF_CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all deps tables netlists test pytest signoff sine plots clean

all: deps tables netlists ctrl layout

# --------------------------------------------------------------------------
# Tools and Python packages
# --------------------------------------------------------------------------
# The simulators and signoff come with the machine, the Python packages from
# requirements.txt.
deps: build/deps.stamp

build/deps.stamp: requirements.txt
	@for tool in ngspice verilator signoff; do \
	  command -v $$tool > /dev/null || { echo "missing tool: $$tool" >&2; exit 1; }; \
	done
	$(PYTHON) -m pip install -q --disable-pip-version-check --root-user-action=ignore -r requirements.txt
	mkdir -p build && touch $@

# --------------------------------------------------------------------------
# Generated netlists
# --------------------------------------------------------------------------
netlists: cells/cdac.spice

cells/cdac.spice: tools/cdac_netlist.py
	$(PYTHON) tools/cdac_netlist.py --out $@

# --------------------------------------------------------------------------
# Drawn DAC array and drivers
# --------------------------------------------------------------------------
.PHONY: layout

KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

# The array script takes a second, so it always runs; a planted layout fault
# then never meets a GDS that looks newer than the patched script.
layout: build/gds/pcells.gds
	$(PYTHON) layout/cdac.py --pcells $< --out build/gds

build/gds/pcells.gds: layout/pcells.py
	mkdir -p build/gds
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(KLAYOUT_PYTHON) layout/pcells.py $@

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

CTRL_RTL = rtl/sopsar_ctrl.sv rtl/sopsar_ctrl_cosim.sv rtl/sg13g2_lgcp_1.sv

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
# nominal sine at typical; the mismatch samples run in make test
sine: all
	signoff sim signoff/sopsar.toml sine --corner typ --samples 0

# datasheet plots from the run folders of the last signoff run
plots: deps
	PYTHONPATH=. $(PYTHON) tools/plots.py --runs build/signoff/sopsar/spec --out doc

pytest: deps
	$(PYTHON) -m pytest -q tests

signoff: all
	@for config in $(SIGNOFF_CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

test: all pytest signoff

clean:
	rm -rf build
