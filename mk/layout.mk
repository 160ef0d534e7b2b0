# drawn cells: one Magic script a cell, GDS written to build/layout
PYTHON_EXE ?= $(error PYTHON_EXE must name a Python with the klayout module)
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT_SCRIPTS := $(wildcard layout/*.tcl)
LAYOUT_CELLS := $(patsubst layout/%.tcl,%,$(LAYOUT_SCRIPTS))

.PHONY: layout $(patsubst %,layout-%,$(LAYOUT_CELLS))

all: layout
layout: $(patsubst %,build/layout/%.gds,$(LAYOUT_CELLS))
$(patsubst %,layout-%,$(LAYOUT_CELLS)): layout-%: build/layout/%.gds

# Each script draws in the current folder, writes CELL.gds there and quits.
# Magic leaves EXTBlock off rppd and rhigh, and nSD off rhigh, so gds_markers
# adds them. RHIGH_CELLS_<cell> lists the subcells that hold rhigh resistors.
RHIGH_CELLS_ldo_bff := ldo_bff

build/layout/%.gds: layout/%.tcl layout/lib/draw.tcl | build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< < /dev/null > $*.log 2>&1 || \
	  { tail -20 $*.log; exit 1; }
	@test -s $@ || { tail -20 build/layout/$*.log; echo "magic wrote no GDS for $*"; exit 1; }
	$(PYTHON_EXE) tools/gds_markers.py $@ $(addprefix --rhigh ,$(RHIGH_CELLS_$*))

build/layout:
	mkdir -p $@

# Netlists that the regulator simulates: capacitance only, with the parallel
# fingers merged, because 150 separate pass fingers made every regulator
# bench seven times slower.
DRAWN_CELLS := $(filter ldo_pass ldo_ea ldo_bff,$(LAYOUT_CELLS))

.PHONY: merged
all: merged
merged: $(patsubst %,build/merged/%.spice,$(DRAWN_CELLS))

build/merged/%.spice: build/layout/%.gds build/netlist/%.spice mk/extract.toml tools/merge_fingers.py | build/merged
	rm -f $@
	signoff extract mk/extract.toml $* > build/merged/$*.log 2>&1 || { cat build/merged/$*.log; exit 1; }
	$(PYTHON) tools/merge_fingers.py build/extracted/$*.spice $@

build/merged:
	mkdir -p $@

# our own measurement of LU.b and the wide-metal spacing rules on every drawn cell
.PHONY: rules
rules: $(patsubst %,build/layout/%.gds,$(DRAWN_CELLS))
	@test -n "$(DRAWN_CELLS)" || { echo "no drawn cell to measure"; exit 1; }
	@for cell in $(DRAWN_CELLS); do \
	  echo "== $$cell"; $(PYTHON) tools/rules.py build/layout/$$cell.gds || exit 1; \
	done

# pictures of the drawn cells for the datasheet, committed
.PHONY: layout-plots
layout-plots: $(patsubst %,build/layout/%.gds,$(DRAWN_CELLS))
	@for cell in $(DRAWN_CELLS); do \
	  $(PYTHON) tools/layout_png.py build/layout/$$cell.gds doc/plots/layout_$$cell.png || exit 1; \
	done
