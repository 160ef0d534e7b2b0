# aarripple-ldo build
PDK_ROOT ?= /opt/pdk
PDK := ihp-sg13g2
export PDK_ROOT PDK
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
XSCHEM_HOME := $(CURDIR)/build/xschem-home

# Leaf cells are drawn in xschem. The divider, a regular array, is typed out
# from cells/src/ by tools/schgen.py and committed.
CELLS := $(patsubst cells/%.sch,%,$(wildcard cells/*.sch))
TYPED_CELLS := $(patsubst cells/src/%.py,%,$(wildcard cells/src/*.py))
TYPED_SCHEMATICS := $(patsubst %,cells/%.sch,$(TYPED_CELLS))
NETLISTS := $(patsubst %,build/netlist/%.spice,$(CELLS))

.DELETE_ON_ERROR:
.PHONY: crossings datasheet plots all setup schematics netlist check-schematics typical test signoff clean

all: netlist sequencer-cosim

schematics: $(TYPED_SCHEMATICS)

$(TYPED_SCHEMATICS): cells/%.sch: cells/src/%.py tools/schgen.py
	$(PYTHON) tools/schgen.py $< $@

check-schematics:
	@mkdir -p build
	@test -n "$(TYPED_CELLS)" || { echo "no typed-out schematic to check"; exit 1; }
	@for cell in $(TYPED_CELLS); do \
	  $(PYTHON) tools/schgen.py cells/src/$$cell.py build/$$cell.sch.check || exit 1; \
	  cmp -s build/$$cell.sch.check cells/$$cell.sch || { echo "cells/$$cell.sch differs from cells/src/$$cell.py: run make schematics"; exit 1; }; \
	done

netlist: $(NETLISTS)

build/netlist/%.spice: cells/%.sch | build/netlist $(XSCHEM_HOME)/.xschem
	cd build/netlist && HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' -o $(CURDIR)/build/netlist -N $*.spice $(CURDIR)/$<
	@test -s $@ || { echo "xschem wrote no netlist for $*"; exit 1; }

build/netlist $(XSCHEM_HOME)/.xschem:
	mkdir -p $@

setup:
	$(PYTHON) -m pip install --no-cache-dir -q --disable-pip-version-check numpy pytest matplotlib klayout

# the regulator at typical, every regulator bench
REGULATOR_BENCHES := line_load dropout load_step loop psrr iq startup well ea_headroom selftest

typical: setup all
	signoff sim signoff/ldo.toml $(REGULATOR_BENCHES) --corner tt

test: setup all check-schematics cosim-test
	$(PYTHON) -m pytest -q tests

signoff: setup all
	signoff run signoff/ldo.toml

clean:
	rm -rf build

-include mk/*.mk

# datasheet curves at typical, from the benches' own data files
PLOT_OUT := build/signoff/ldo.sim.plots
PLOT_RUNS := $(PLOT_OUT)/spec
MODEL_OUT := build/signoff/ldo.sim.model
MODEL_RUN := $(MODEL_OUT)/spec/model/tt
PLOT_JOBS ?= 2

# A missed row makes signoff sim exit 1; the plots need only its data files,
# and each plot fails on its own if a file is missing. Old runs are removed
# first so that a bench that writes nothing cannot leave an old file to plot.
# The model runs on its own last, so a failing model bench stops the target
# only after the transistor curves are made.
plots: setup all
	rm -rf $(PLOT_OUT) $(MODEL_OUT)
	-signoff sim signoff/ldo.toml line_load psrr load_step line_step startup --corner tt --samples 0 --out $(PLOT_OUT) -j $(PLOT_JOBS)
	mkdir -p doc/plots
	$(PYTHON) -m ldo_tools.plot line $(PLOT_RUNS)/line_load/tt/line_full.txt doc/plots/vout_vs_vin.png
	$(PYTHON) -m ldo_tools.plot psrr $(PLOT_RUNS)/psrr/tt_vdd_2.5/psrr_ac.txt doc/plots/psrr.png
	$(PYTHON) -m ldo_tools.plot step $(PLOT_RUNS)/load_step/tt_esr_0.01/load_step.txt doc/plots/load_step.png
	$(PYTHON) -m ldo_tools.plot line_well $(PLOT_RUNS)/line_step/tt/line_step.txt doc/plots/line_well.png
	$(PYTHON) -m ldo_tools.plot startup_well $(PLOT_RUNS)/startup/tt_iload_0.01/startup.txt doc/plots/startup_well.png
	-signoff sim signoff/ldo.toml model --corner tt --samples 0 --out $(MODEL_OUT) -j $(PLOT_JOBS)
	$(PYTHON) -m ldo_tools.plot psrr_model $(MODEL_RUN)/psrr_model.txt doc/plots/psrr_model.png
	$(PYTHON) -m ldo_tools.plot noise $(MODEL_RUN)/noise_model.txt doc/plots/noise.png

datasheet:
	$(PYTHON) tools/datasheet.py

# corner crossings, outside CI; results are recorded in doc/crossings.rst
crossings: setup all
	$(PYTHON) tools/crossings.py
	signoff run build/crossings.toml
