# prasubharmonic build and benches

CONFIG := signoff/prasubharmonic.toml
CORNER ?= tt
PYTHON ?= python3
export PYTHONPATH := $(CURDIR)/python

.PHONY: all tables vlib mixer test signoff sim clean

all: tables vlib

tables: build/tables/nfet_tt.csv

build/tables/nfet_tt.csv: python/prasubharmonic/tables.py python/prasubharmonic/kit.py
	$(PYTHON) -m prasubharmonic.tables build/tables

# Verilator library for d_cosim; ngspice's vlnggen runs Verilator and g++
vlib: build/vlib/sar_cosim.so

build/vlib/sar_cosim.so: rtl/sar_search.sv rtl/sar_cosim.sv
	rm -rf build/vlib && mkdir -p build/vlib
	cd build/vlib && ngspice -b vlnggen -- --top-module sar_cosim \
	    $(CURDIR)/rtl/sar_search.sv $(CURDIR)/rtl/sar_cosim.sv
	mv build/vlib/verilated.so $@

# main job: the whole circuit at one corner, printing its figures
mixer: vlib
	signoff sim $(CONFIG) mixer --corner $(CORNER)

sim: vlib
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

test:
	$(PYTHON) -m pytest -q tests

signoff: vlib
	signoff run $(CONFIG)

clean:
	rm -rf build spec
