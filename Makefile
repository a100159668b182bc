PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc

CELLS := prim_nstack prim_pnparray prim_mirror prim_natpair prim_replica vref
SCHEMATICS := $(CELLS)
LIBRARY := $(wildcard magic/errwell/*.tcl)

GDS := $(foreach cell,$(CELLS),build/gds/$(cell).gds)
NETLISTS := $(foreach cell,$(SCHEMATICS),build/$(cell).spice)

.PHONY: all setup layout netlist figures cace picture ringcheck rc test clean

# Set-up runs in a make of its own ahead of the build to keep make -j from
# starting a cell before the tools are installed. Plain make layout skips it,
# because the planted-fault copies of signoff call it and must not install.
all:
	@$(MAKE) --no-print-directory setup
	@$(MAKE) --no-print-directory layout
	@$(MAKE) --no-print-directory figures

setup:
	bash tools/setup.sh

layout: $(GDS) $(NETLISTS) build/vref/wells.spice
netlist: $(NETLISTS)

# LAYOUT
build/gds/%.gds: cells/%/*.tcl $(LIBRARY)
	@mkdir -p build/gds build/magic/$*
	cd build/magic/$* && magic -dnull -noconsole -rcfile $(MAGICRC) \
	    $(CURDIR)/cells/$*/$*.tcl < /dev/null > magic.log 2>&1 \
	    || { tail -20 magic.log; exit 1; }
	@test -s $@ || { echo "no GDS for $*"; tail -20 build/magic/$*/magic.log; exit 1; }

# The reference's layout follows its sizing.
build/gds/vref.gds: sizing/vref.params sizing/vref_size.tcl

# WELL OVERLAY
# The reference's well overlay is measured on its GDS and checked against its
# schematic. signoff compares it with the committed cells/vref/wells.spice.
build/vref/wells.spice: build/gds/vref.gds build/vref.spice benches/vref_dut.spice tools/wells.tcl tools/overlay.tcl
	tclsh tools/wells.tcl > /dev/null

# RING CHECK
# Each flagged device of the reference must sit in its own closed ring of
# the kind and net that cells/vref/rings.tcl gives.
ringcheck: build/gds/vref.gds
	tclsh tools/ringcheck.tcl

# REDUCED RC NETLIST
# Magic's RC extraction of the reference with every net that drops less than
# 10 uV at 125 C joined into one node, which signoff's extracted key can take.
rc: build/extracted/vref_reduced.spice
build/extracted/vref_reduced.spice: build/gds/vref.gds tools/vref_rc.tcl tools/rc_reduce.tcl tools/benchrun.tcl \
    benches/vref_dut.spice benches/held.spice cells/vref/wells.spice
	tclsh tools/vref_rc.tcl --netlist-only

# SCHEMATICS
build/%.spice: cells/%/*.sch cells/%/*.sym
	@mkdir -p build $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set undo_type memory; set top_is_subckt 1' \
	    -o $(CURDIR)/build -N $*.spice cells/$*/$*.sch > build/$*.xschem.log 2>&1 \
	    || { cat build/$*.xschem.log; exit 1; }
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no subcircuit"; exit 1; }

# The reference's schematic is committed and make never rewrites it. After a
# sizing change, run tclsh cells/vref/vref_sch.tcl and commit its output.
build/vref.spice: cells/vref/vref.sch cells/vref/vref.sym
cells/vref/vref.sch cells/vref/vref.sym:
	@echo "$@ is missing; run tclsh cells/vref/vref_sch.tcl"; exit 1

# FIGURES
# Every row of the datasheet at the five corners on the schematic. The runner
# exits with 1 while a row is unmet, which signoff/pending records, and with
# 2 when it cannot run, which stops make.
figures: netlist
	tclsh tools/specrun.tcl; test $$? -le 1

# Rows of the datasheet through CACE, which needs the project's root as ROOT.
CACE_ROWS ?= idd
cace: netlist
	ROOT=$(CURDIR) build/venv/bin/cace cace/vref.yaml -s schematic -p $(CACE_ROWS) --no-plot --no-progress-bar

# PICTURE
# The datasheet's picture of the layout, committed beside its generator.
PYTHON_EXE ?= /opt/eda/bin/python
picture: build/gds/vref.gds
	$(PYTHON_EXE) tools/layout_png.py build/gds/vref.gds doc/vref_layout.png

# TESTS AND SIGN-OFF
test: all
	tclsh tests/run.tcl

clean:
	rm -rf build
