# prasubharmonic build and benches

CONFIG := signoff/prasubharmonic.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt
PYTHON ?= python3
comma := ,
space := $(subst ,, )
export PYTHONPATH := $(CURDIR)/python

.PHONY: all setup tables vlib layout layout-png mixer sim flow crossings mismatch offset lo2-floor model-records sheet-plots test check clean

all: tables vlib

# packages the project uses, once per machine
setup: build/setup.stamp

build/setup.stamp: requirements.txt
	apt-get update -qq
	DEBIAN_FRONTEND=noninteractive apt-get install -y -qq --no-install-recommends make g++ patch >/dev/null
	$(PYTHON) -m pip install -q -r requirements.txt
	mkdir -p build && touch $@

tables: build/tables/nfet_tt.csv

build/tables/nfet_tt.csv: python/prasubharmonic/tables.py python/prasubharmonic/kit.py
	$(PYTHON) -m prasubharmonic.tables build/tables

# Verilator library for d_cosim; ngspice's vlnggen runs Verilator and g++.
# vlnggen names the library after the first *.v source it is given, so the
# wrapper goes in under a .v link (Verilator reads it as SystemVerilog still).
vlib: build/vlib/sar_cosim.so

build/vlib/sar_cosim.so: rtl/sar_search.sv rtl/sar_cosim.sv
	rm -rf build/vlib && mkdir -p build/vlib
	ln -s $(CURDIR)/rtl/sar_cosim.sv build/vlib/sar_cosim.v
	cd build/vlib && ngspice -b vlnggen -- --top-module sar_cosim \
	    $(CURDIR)/rtl/sar_search.sv sar_cosim.v
	test -f $@

# drawn cells: kit devices from Magic's generators, placed and wired by the scripts
layout:
	$(PYTHON) layout/mixer_core.py
	$(PYTHON) layout/lo_splitter.py

layout-png: layout
	$(PYTHON) layout/plot.py
	$(PYTHON) layout/plot.py lo_splitter

# main job: the whole circuit at one corner, printing its figures; the
# mismatch samples belong to make check
mixer: setup vlib layout
	signoff sim $(CONFIG) mixer --corner $(CORNER) --samples 0

sim: setup vlib layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# search logic through the stock OpenROAD flow, into build/flow
flow:
	$(PYTHON) flow/run.py

# each block's shortest bench once at the crossings of the specification's
# ranges, outside CI; recorded in doc/crossings.md
CROSSINGS := ss_hv_cold_phigh,ff_lv_hot_plow,ss_lv_hot_plow,ff_hv_cold_phigh,ss_lv_cold_plow
CROSSING_BENCHES := gate_shape gain_split losplit_loop swing_loop splitter_startup startup ifamp_noise ifamp_loop strongarm calib mixer
JOBS ?= 4

crossings: setup vlib layout
	signoff sim crossings/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) \
	    --samples 0 -j $(JOBS) --out build/crossings

# eight fixed-seed mismatch samples of the whole circuit at ss_hot and ff_cold,
# outside CI (CI runs its eight at tt); recorded in doc/mismatch.md
mismatch: setup vlib layout
	signoff sim $(CONFIG) mixer --corner ss_hot,ff_cold --samples 8 -j $(JOBS) --out build/mismatch

# StrongARM offset, 30 fixed-seed samples at tt and ss_cold, outside CI;
# recorded in doc/strongarm_offset.md
offset: setup
	signoff sim records/strongarm_offset.toml strongarm_offset --corner tt,ss_cold \
	    -j $(JOBS) --out build/offset

# 2 LO at the rf pin with an ideal drive at four swings, outside CI; recorded in doc/failures.md
lo2-floor: setup vlib layout
	signoff sim records/lo2_floor.toml lo2_floor --corner tt,ss_cold,ff_hot --at amp=0.39,0.45,0.50,0.56 \
	    -j $(JOBS) --out build/lo2_floor

# model curves (LO power, RF power and IF at tt, gain over every code at three
# corners), outside CI; recorded in doc/model_records.md with their plots
RECORD_CORNERS := tt ss_cold ss_hot ff_cold ff_hot

model-records: setup layout
	signoff sim records/model_records.toml model_records --corner $(subst $(space),$(comma),$(RECORD_CORNERS)) \
	    --samples 0 -j 3 --out build/model_records
	$(PYTHON) -m prasubharmonic.model_plots doc \
	    $(foreach corner,$(RECORD_CORNERS),build/model_records/spec/model_records/$(corner)/model_records.json)

# datasheet curves from transistor runs, outside CI; the runs are listed in
# doc/sheet_runs.md and the PNGs in doc/ are committed
SHEET_CORNERS := tt,ss_cold,ss_hot,ff_cold,ff_hot

# signoff sim exits non-zero on any missed row (the supply current at the fast
# corners, for one), so its status is ignored here; the plot script refuses a
# run that left no figure.
sheet-plots: setup vlib layout
	-signoff sim $(CONFIG) mixer --corner $(SHEET_CORNERS) --samples 0 -j 3 --out build/sheet/mixer_extracted
	-signoff sim $(CONFIG) mixer --corner $(SHEET_CORNERS) --samples 0 --schematic -j 3 \
	    --out build/sheet/mixer_schematic
	-signoff sim $(CONFIG) mixer --corner tt -j 3 --out build/sheet/mixer_samples
	-signoff sim $(CONFIG) ifamp_noise --corner tt,ss_hot -j 3 --out build/sheet/ifamp_noise
	$(PYTHON) -m prasubharmonic.sheet_plots doc

test: setup
	$(PYTHON) -m pytest -q tests

# the test command: unit tests, then sign-off of every configuration
check: test tables vlib layout
	@for config in $(CONFIGS); do \
	    echo "signoff run $$config"; \
	    signoff run $$config || exit 1; \
	done

clean:
	rm -rf build spec
