# Makefile: Lunt's blocks from source, and the tests
PDK_ROOT ?= /opt/pdk
PDK := ihp-sg13g2
export PDK_ROOT PDK
KLAYOUT_PATH := $(PDK_ROOT)/$(PDK)/libs.tech/klayout
export KLAYOUT_PATH
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
SIZES := build/lunt_vga/sizes.json
DATASHEET := blocks/lunt_vga/datasheet.yaml
CELLS := lunt_ota lunt_cmfb lunt_dec lunt_ladder

.PHONY: all datasheet tables size schematic netlist layout extract rules copies check test clean
all: datasheet tables size netlist layout extract

# The datasheet must equal the locked limits before anything is sized from it.
datasheet: build/lunt_vga/datasheet.checked
build/lunt_vga/datasheet.checked: $(DATASHEET) signoff/vga.limits.toml lunt/datasheet.tcl lunt/number.tcl bin/lunt
	mkdir -p build/lunt_vga
	bin/lunt datasheet $(DATASHEET) --limits signoff/vga.limits.toml > $@.tmp
	mv $@.tmp $@

# gm/ID, triode and rppd tables of the kit's devices (lunt tables); never committed.
tables: build/tables/index.tsv
build/tables/index.tsv: lunt/tables.tcl lunt/run.tcl bin/lunt $(PDK_ROOT)/$(PDK)/libs.tech/ngspice/models/cornerMOSlv.lib $(PDK_ROOT)/$(PDK)/libs.tech/ngspice/models/cornerRES.lib
	bin/lunt tables -j 2 build/tables

# The sizes of lunt_vga's cells from the datasheet and the tables (lunt size), and the sizing log.
size: build/lunt_vga/sizes.json
build/lunt_vga/sizes.json: build/lunt_vga/datasheet.checked build/tables/index.tsv signoff/pending lunt/sizer.tcl lunt/topology/fd_miller.tcl lunt/topology/fd_miller/lunt_ladder.tcl lunt/topology/fd_miller/lunt_dec.tcl lunt/lookup.tcl lunt/datasheet.tcl lunt/number.tcl bin/lunt
	bin/lunt size $(DATASHEET) build/lunt_vga --pending signoff/pending

schematic: $(CELLS:%=build/lunt_vga/xschem/%.sch)
build/lunt_vga/xschem/%.sch: lunt/topology/fd_miller/%.sch lunt/topology/fd_miller/%.sym $(SIZES) build/lunt_vga/datasheet.checked lunt/xschem.tcl lunt/paths.tcl lunt/number.tcl bin/lunt
	bin/lunt schematic $(SIZES) build/lunt_vga/xschem

netlist: $(CELLS:%=build/netlist/%.spice)
build/netlist/%.spice: build/lunt_vga/xschem/%.sch
	mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o build/netlist $<
	test -s $@

layout: $(CELLS:%=build/gds/%.gds)
# The kit's PCell library writes its preprocessed modules under TMPDIR by fixed names, so each klayout run gets a
# folder of its own; two runs sharing /tmp (make -j) remove each other's files.
build/gds/%.gds: blocks/lunt_vga/layout/%.py blocks/lunt_vga/layout/draw.py $(SIZES)
	mkdir -p build/gds build/tmp/$*
	TMPDIR=$(CURDIR)/build/tmp/$* klayout -zz -r $< -rd sizes=$(SIZES) -rd out=$@

# Extracted netlists for the project's own benches; signoff extracts again in its own run.
extract: $(CELLS:%=build/extracted/%.spice)
build/extracted/%.spice: build/gds/%.gds build/netlist/%.spice signoff/vga.toml
	signoff extract signoff/vga.toml $*

# The project's own layout rules: every MOS device inside one ptap1 guard ring tied to vss (rules/guard_ring.py), and
# a dummy unit tied to vss at both ends of every row of the ladder (rules/ladder_dummies.py). LVS merges the ladder's
# series units and lets 1 % pass, so rules/ladder_string.py counts them one by one in the extracted netlist.
# rules/wide_line_space.py checks the kit's space beside a wide metal line (M1.e, M1.f, Mn.e, Mn.f), which the
# kit's deck passes when both lines are wide.
rules: layout extract
	mkdir -p build/tmp/rules
	for cell in $(CELLS); do TMPDIR=$(CURDIR)/build/tmp/rules klayout -zz -r rules/guard_ring.py -rd gds=build/gds/$$cell.gds -rd cell=$$cell || exit 1; done
	for cell in $(CELLS); do TMPDIR=$(CURDIR)/build/tmp/rules klayout -zz -r rules/wide_line_space.py -rd gds=build/gds/$$cell.gds -rd cell=$$cell || exit 1; done
	TMPDIR=$(CURDIR)/build/tmp/rules klayout -zz -r rules/ladder_dummies.py -rd gds=build/gds/lunt_ladder.gds -rd cell=lunt_ladder
	python3 rules/ladder_string.py build/extracted/lunt_ladder.spice $(SIZES)

# The committed copies of written views and of the sizes (signoff's [[rebuilt]] holds them equal to the built ones).
copies: schematic size
	cp build/lunt_vga/xschem/*.sch build/lunt_vga/xschem/*.sym blocks/lunt_vga/xschem/
	cp build/lunt_vga/sizes.json build/lunt_vga/sizing-log.md blocks/lunt_vga/

# lunt check on both netlists, through signoff sim: the sizer's figures against simulation, report build/check/check.md.
check: all
	bin/lunt check $(SIZES) build/check

test: all
	tclsh tests/all.tcl

clean:
	rm -rf build
