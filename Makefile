PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
INSTALL_DIR ?= /usr/local/share/tcltk
export TCLLIBPATH := $(CURDIR)/tcl

MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
KLAYOUT := klayout -b -zz
SIGNOFF := signoff

CELLS := omdcvs_fa_1 omdcvs_hs_1 omdcvs_inv_1 omdcvs_tap omdcvs_fill
LOGIC_CELLS := omdcvs_fa_1 omdcvs_hs_1 omdcvs_inv_1
SOURCES := $(wildcard tcl/*.tcl)

# the folder of the user's calls, with the release in lib/
RELEASE := build/release
CHECKS := $(foreach cell,$(CELLS),build/checks/$(cell).ok)

# Magic reads its commands from standard input and leaves with the exit
# code of the first error, because it ignores errors in a script file.
# Its progress lines are shown and everything goes to the log.
SHELL := /bin/bash
define magic_run
	set -o pipefail; printf '%s\n' 'if {[catch {package require omdcvs; $(1)} message]} {puts stderr "ERROR: $$message"; exit 1}' 'quit -noprompt' \
		| $(MAGIC) 2>&1 | tee $(2).log | { grep --line-buffered '^omdcvs::' || true; } || { tail -n 5 $(2).log; exit 1; }
endef

.PHONY: all cells views block netlist loads ports test unit check signoff pending results sizing rated sharing hand budget kit width install release corners corners_release clean
.DELETE_ON_ERROR:
.SECONDARY: $(CELLS:%=build/checks/%.layers)

all: views

# The library is built once, by the user's own calls in an empty folder.
views: $(RELEASE)/calls.log

$(RELEASE)/calls.log: $(SOURCES) examples/library.tcl signoff/omdcvs.limits.toml
	rm -rf $(RELEASE)
	@mkdir -p $(RELEASE) build/logs
	cd $(RELEASE) && $(call magic_run,set sequence $(CURDIR)/examples/library.tcl; source $(CURDIR)/tcl/calls.tcl,$(CURDIR)/build/logs/release)

# The cells alone, drawn again over the release's, for a planted fault.
cells: $(foreach cell,$(CELLS),$(RELEASE)/$(cell).mag $(RELEASE)/$(cell).cdl)

$(RELEASE)/%.mag $(RELEASE)/%.cdl: $(SOURCES)
	@mkdir -p $(RELEASE) build/logs
	$(call magic_run,omdcvs::build_cell $* $(RELEASE),build/logs/$*.cell)

build/checks/%.layers: $(RELEASE)/calls.log tcl/layers.py
	@mkdir -p build/checks
	$(KLAYOUT) -r tcl/layers.py -rd gds=$(RELEASE)/lib/gds/$*.gds -rd out=$@

build/checks/%.ok: build/checks/%.layers $(SOURCES)
	tclsh tcl/check.tcl $* build/checks/$*.layers $(RELEASE)
	@touch $@

# the committed Liberty files of every corner
LIBERTY := lib/omdcvs__tt_027C.lib lib/omdcvs__ss_125C.lib lib/corners/omdcvs__ff_125C.lib lib/corners/omdcvs__ff_n40C.lib lib/corners/omdcvs__ss_n40C.lib

# the block's netlist, from the committed Liberty files
netlist:
	tclsh block/generate.tcl block/omdcvs_adder4.v 4 $(LIBERTY)

# the routed block, placed and routed by OpenROAD with its parasitics, and
# its GDS from Magic
BLOCK := build/block

block: $(BLOCK)/omdcvs_adder4.gds

$(BLOCK)/omdcvs_adder4.odb: block/omdcvs_adder4.v block/flow.tcl $(RELEASE)/calls.log
	@mkdir -p $(BLOCK)
	cp block/omdcvs_adder4.v $(BLOCK)/
	RELEASE=$(RELEASE)/lib OUT=$(BLOCK) PDK_ROOT=$(PDK_ROOT) openroad -exit -no_init block/flow.tcl >$(BLOCK)/flow.log 2>&1 \
		|| { tail -n 5 $(BLOCK)/flow.log; exit 1; }

$(BLOCK)/omdcvs_adder4.routed.v $(BLOCK)/omdcvs_adder4.spef: $(BLOCK)/omdcvs_adder4.odb

$(BLOCK)/omdcvs_adder4.gds: $(BLOCK)/omdcvs_adder4.odb block/gds.tcl
	printf '%s\n' 'if {[catch {source block/gds.tcl} message]} {puts stderr "ERROR: $$message"; exit 1}' 'quit -noprompt' \
		| RELEASE=$(RELEASE) OUT=$(BLOCK) $(MAGIC) >$(BLOCK)/gds.log 2>&1 || { tail -n 5 $(BLOCK)/gds.log; exit 1; }

# the routed block's rails against the limits of every corner
loads: $(BLOCK)/omdcvs_adder4.routed.v $(BLOCK)/omdcvs_adder4.spef
	tclsh block/loads.tcl $(BLOCK)/omdcvs_adder4.routed.v $(BLOCK)/omdcvs_adder4.spef signoff/pending $(LIBERTY)

# the block's port table, from the committed Liberty files of all five corners
ports:
	tclsh block/ports.tcl doc/results/ports.txt 4 $(LIBERTY)

# the extracted netlists of the hand checks
hand: $(RELEASE)/calls.log
	@mkdir -p build/extracted
	$(SIGNOFF) extract signoff/omdcvs.toml $(LOGIC_CELLS) >build/extracted/extract.log 2>&1 || { tail -n 5 build/extracted/extract.log; exit 1; }

release: views
	mkdir -p lib/lef lib/cdl lib/verilog lib/datasheets
	cp $(RELEASE)/lib/lef/omdcvs.lef $(RELEASE)/lib/lef/omdcvs_site.lef lib/lef/
	cp $(RELEASE)/lib/omdcvs.tracks lib/
	cp $(RELEASE)/lib/cdl/omdcvs.cdl lib/cdl/
	cp $(RELEASE)/lib/verilog/omdcvs.v lib/verilog/
	cp $(RELEASE)/lib/omdcvs__*.lib lib/
	cp $(RELEASE)/lib/datasheets/*.rst lib/datasheets/

# The release's cells at all five corners, in a folder of their own, and
# signoff on them. Not part of make test.
CORNERS := build/corners

corners: $(CORNERS)/lib/omdcvs__ss_n40C.lib block
	$(SIGNOFF) run signoff/omdcvs-corners.toml

$(CORNERS)/lib/omdcvs__ss_n40C.lib: $(RELEASE)/calls.log signoff/omdcvs-corners.toml
	rm -rf $(CORNERS)
	@mkdir -p $(CORNERS) build/logs
	cp $(RELEASE)/*.mag $(RELEASE)/*.cdl $(CORNERS)/
	cd $(CORNERS) && $(call magic_run,omdcvs::library -out lib -config $(CURDIR)/signoff/omdcvs-corners.toml,$(CURDIR)/build/logs/corners)

corners_release: $(CORNERS)/lib/omdcvs__ss_n40C.lib
	mkdir -p lib/corners/datasheets
	cp $(CORNERS)/lib/omdcvs__ff_125C.lib $(CORNERS)/lib/omdcvs__ff_n40C.lib $(CORNERS)/lib/omdcvs__ss_n40C.lib lib/corners/
	cp $(CORNERS)/lib/datasheets/*.rst lib/corners/datasheets/

# Run on an otherwise idle machine after benches/budget/two_core.sh has
# written doc/results/two_core.txt, because it times ngspice runs.
budget: hand
	@mkdir -p doc/results build/budget
	tclsh benches/budget/project.tcl doc/results/two_core.txt build/budget/runs >build/budget/report.txt
	{ echo "# written by make budget from tclsh benches/budget/project.tcl on $$(git rev-parse --short HEAD)"; cat build/budget/report.txt; } >doc/results/budget.txt

# omdcvs_fa_1 against the kit's full adder, from the netlist given
FA_NETLIST ?= build/extracted/omdcvs_fa_1.spice
KIT_LEF := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef

kit:
	@mkdir -p doc/results build/kit
	$(SIGNOFF) extract signoff/omdcvs.toml sky130_fd_sc_hd__fa_1 >build/kit/extract.log 2>&1 || { tail -n 5 build/kit/extract.log; exit 1; }
	tclsh benches/kit/kit.tcl -netlist $(FA_NETLIST) -kit-netlist build/extracted/sky130_fd_sc_hd__fa_1.spice \
		-lef $(RELEASE)/omdcvs_fa_1.lef -kit-lef $(KIT_LEF) -liberty lib/omdcvs__tt_027C.lib -folder build/kit/runs >build/kit/report.txt
	{ echo "# written by make kit from tclsh benches/kit/kit.tcl on $$(git describe --always --dirty)"; cat build/kit/report.txt; } >build/kit/kit.txt
	mv build/kit/kit.txt doc/results/kit.txt

# the placed width of fa_1 and hs_1 by cause
width:
	tclsh benches/width.tcl

unit:
	python3 -m unittest discover -s benches/sizing -q
	tclsh tests/all.tcl

sizing:
	@mkdir -p doc/results build/sizing
	python3 benches/sizing/study.py build/sizing >build/sizing/report.txt
	{ echo "# written by make sizing from python3 benches/sizing/study.py on $$(git rev-parse --short HEAD)"; cat build/sizing/report.txt; } >doc/results/sizing.txt

# the sizing candidates for the rated load of fa_1's rails
rated:
	@mkdir -p doc/results build/rated
	python3 benches/sizing/rated.py build/rated >build/rated/report.txt
	{ echo "# written by make rated from python3 benches/sizing/rated.py on $$(git rev-parse --short HEAD)"; cat build/rated/report.txt; } >doc/results/rated_load.txt

# the charge sharing candidates of fa_1's trees
sharing:
	@mkdir -p doc/results build/sharing
	python3 benches/sizing/sharing.py build/sharing >build/sharing/report.txt
	{ echo "# written by make sharing from python3 benches/sizing/sharing.py on $$(git rev-parse --short HEAD)"; cat build/sharing/report.txt; } >doc/results/sharing.txt

check: $(CHECKS)

signoff: views block
	$(SIGNOFF) run signoff/omdcvs.toml

results: views block
	@mkdir -p doc/results
	{ echo "# written by make results from signoff run signoff/omdcvs.toml -v"; $(SIGNOFF) run signoff/omdcvs.toml -v; } >doc/results/signoff.txt.tmp
	mv doc/results/signoff.txt.tmp doc/results/signoff.txt

pending:
	@echo "signoff/pending:"
	@grep -vE '^\s*(#|$$)' signoff/pending

test:
	$(MAKE) views
	$(MAKE) check
	$(MAKE) block
	$(MAKE) unit
	$(MAKE) loads
	$(MAKE) signoff
	$(MAKE) pending

install:
	mkdir -p $(INSTALL_DIR)
	ln -sfn $(CURDIR)/tcl $(INSTALL_DIR)/omdcvs

clean:
	rm -rf build
