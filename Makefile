# ==========================================================================
# Makefile: Sopsar build, benches and tests
# ==========================================================================
PYTHON ?= python3

.PHONY: all tables test clean

all: tables

# --------------------------------------------------------------------------
# Sizing tables
# --------------------------------------------------------------------------
tables: build/tables/typ/gmid_nmos.csv

build/tables/typ/gmid_nmos.csv: tools/gmid.py
	$(PYTHON) tools/gmid.py --out build/tables

clean:
	rm -rf build
