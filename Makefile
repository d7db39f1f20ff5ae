# ==========================================================================
# Makefile: Sopsar build, benches and tests
# ==========================================================================
# The Python packages go into a virtual environment under build/, because a
# system Python may be marked externally managed and refuse pip. Its bin
# folder leads the PATH of every recipe, so the benches' posts, which signoff
# starts as python3, run on it too.
HOST_PYTHON ?= python3
VENV         = build/venv
PYTHON       = $(CURDIR)/$(VENV)/bin/python3
DEPS         = $(VENV)/requirements.stamp
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.DEFAULT_GOAL := sine

SIGNOFF_CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all deps tables netlists test pytest signoff sine plots clean

all: deps tables netlists ctrl layout

# --------------------------------------------------------------------------
# Tools and Python packages
# --------------------------------------------------------------------------
# The simulators and signoff come with the machine, the Python packages from
# requirements.txt.
deps: $(DEPS)

$(DEPS): requirements.txt
	@for tool in ngspice verilator signoff; do \
	  command -v $$tool > /dev/null || { echo "missing tool: $$tool" >&2; exit 1; }; \
	done
	rm -rf $(VENV)
	$(HOST_PYTHON) -m venv $(VENV)
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

# --------------------------------------------------------------------------
# Generated netlists
# --------------------------------------------------------------------------
netlists: cells/cdac.spice

cells/cdac.spice: tools/cdac_netlist.py | $(DEPS)
	$(PYTHON) tools/cdac_netlist.py --out $@

# --------------------------------------------------------------------------
# Drawn DAC array and drivers
# --------------------------------------------------------------------------
.PHONY: layout

KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

# The array script takes a second, so it always runs; a planted layout fault
# then never meets a GDS that looks newer than the patched script.
layout: build/gds/pcells.gds | $(DEPS)
	$(PYTHON) layout/cdac.py --pcells $< --out build/gds

build/gds/pcells.gds: layout/pcells.py
	mkdir -p build/gds
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(KLAYOUT_PYTHON) layout/pcells.py $@

# --------------------------------------------------------------------------
# Sizing tables
# --------------------------------------------------------------------------
tables: build/tables/typ/gmid_nmos.csv

build/tables/typ/gmid_nmos.csv: tools/gmid.py | $(DEPS)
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
