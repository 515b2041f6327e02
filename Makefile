PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
INSTALL_DIR ?= /usr/local/share/tcltk
export TCLLIBPATH := $(CURDIR)/tcl

MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
KLAYOUT := klayout -b -zz
SIGNOFF := signoff

CELLS := omdcvs_fa_1 omdcvs_hs_1 omdcvs_inv_1 omdcvs_tap omdcvs_fill
SOURCES := $(wildcard tcl/*.tcl)

LOGIC_CELLS := omdcvs_fa_1 omdcvs_hs_1 omdcvs_inv_1
CORNERS := tt_027C ss_125C

CELL_VIEWS := $(foreach cell,$(CELLS),build/cells/$(cell).mag build/cells/$(cell).cdl)
MODELS := $(foreach cell,$(CELLS),build/cells/$(cell).v)
RESULTS := $(foreach cell,$(LOGIC_CELLS),$(foreach corner,$(CORNERS),build/char/$(cell).$(corner).result))
LIBERTY := $(foreach corner,$(CORNERS),build/lib/omdcvs__$(corner).lib)
DATASHEETS := $(foreach cell,$(LOGIC_CELLS),build/lib/datasheets/$(cell).rst)
ABSTRACTS := $(foreach cell,$(CELLS),build/cells/$(cell).lef build/gds/$(cell).gds)
LIBRARY := build/lib/lef/omdcvs.lef build/lib/lef/omdcvs_site.lef build/lib/omdcvs.tracks build/lib/cdl/omdcvs.cdl \
	build/lib/verilog/omdcvs.v $(LIBERTY) $(DATASHEETS)
CHECKS := $(foreach cell,$(CELLS),build/checks/$(cell).ok)

# Magic reads its commands from standard input and leaves with the exit
# code of the first error, because it ignores errors in a script file.
define magic_run
	printf '%s\n' 'if {[catch {package require omdcvs; $(1)} message]} {puts stderr "ERROR: $$message"; exit 1}' 'quit -noprompt' \
		| $(MAGIC) >$(2).log 2>&1 || { tail -n 5 $(2).log; exit 1; }
endef

.PHONY: all cells views test unit check signoff pending results sizing install release clean
.DELETE_ON_ERROR:
.SECONDARY: $(CELLS:%=build/checks/%.layers)

all: views

cells: $(CELL_VIEWS)

views: cells $(MODELS) $(ABSTRACTS) $(LIBRARY)

build/cells/%.mag build/cells/%.cdl: $(SOURCES)
	@mkdir -p build/cells build/logs
	$(call magic_run,omdcvs::build_cell $* build/cells,build/logs/$*.cell)

build/cells/%.lef build/gds/%.gds: build/cells/%.mag
	@mkdir -p build/gds build/logs
	$(call magic_run,omdcvs::build_abstract $* build/cells build/gds,build/logs/$*.abstract)

build/lib/lef/omdcvs.lef: $(foreach cell,$(CELLS),build/cells/$(cell).lef)
	@mkdir -p $(dir $@)
	tclsh tcl/library.tcl lef $@ $^

build/lib/lef/omdcvs_site.lef: tcl/template.tcl tcl/lef.tcl
	@mkdir -p $(dir $@)
	tclsh tcl/library.tcl site $@

build/lib/omdcvs.tracks: tcl/template.tcl tcl/lef.tcl
	@mkdir -p $(dir $@)
	tclsh tcl/library.tcl tracks $@

# one extraction for every cell with logic, because signoff keeps one
# work folder
build/extracted/stamp: $(foreach cell,$(LOGIC_CELLS),build/cells/$(cell).mag build/cells/$(cell).cdl)
	@mkdir -p build/extracted
	$(SIGNOFF) extract signoff/omdcvs.toml $(LOGIC_CELLS) >build/extracted/extract.log 2>&1 || { tail -n 5 build/extracted/extract.log; exit 1; }
	@touch $@

build/char/%.result: build/extracted/stamp $(SOURCES) signoff/omdcvs.limits.toml
	@mkdir -p build/char
	tclsh tcl/library.tcl characterise $@ $(basename $*) $(subst .,,$(suffix $*))

$(LIBERTY): build/lib/omdcvs__%.lib: $(RESULTS) $(ABSTRACTS)
	@mkdir -p build/lib
	tclsh tcl/library.tcl liberty $@ $* $(CELLS)

$(DATASHEETS): build/lib/datasheets/%.rst: $(foreach corner,$(CORNERS),build/char/%.$(corner).result) build/cells/%.lef
	@mkdir -p $(dir $@)
	tclsh tcl/library.tcl datasheet $@ $*

$(foreach cell,$(LOGIC_CELLS),build/cells/$(cell).v): build/cells/%.v: build/char/%.tt_027C.result $(SOURCES)
	tclsh tcl/library.tcl verilog $@ $* $<

build/cells/%.v: $(SOURCES)
	@mkdir -p build/cells
	tclsh tcl/library.tcl verilog $@ $*

build/lib/verilog/omdcvs.v: $(MODELS)
	@mkdir -p $(dir $@)
	tclsh tcl/library.tcl models $@ $^

build/lib/cdl/omdcvs.cdl: $(foreach cell,$(CELLS),build/cells/$(cell).cdl)
	@mkdir -p $(dir $@)
	tclsh tcl/library.tcl cdl $@ $^

build/checks/%.layers: build/gds/%.gds tcl/layers.py
	@mkdir -p build/checks
	$(KLAYOUT) -r tcl/layers.py -rd gds=$< -rd out=$@

build/checks/%.ok: build/checks/%.layers build/cells/%.mag $(SOURCES)
	tclsh tcl/check.tcl $* build/checks/$*.layers build/cells
	@touch $@

release: views
	mkdir -p lib/lef lib/cdl lib/verilog
	cp build/lib/lef/omdcvs.lef build/lib/lef/omdcvs_site.lef lib/lef/
	cp build/lib/omdcvs.tracks lib/
	cp build/lib/cdl/omdcvs.cdl lib/cdl/
	cp build/lib/verilog/omdcvs.v lib/verilog/
	cp $(LIBERTY) lib/
	mkdir -p lib/datasheets
	cp $(DATASHEETS) lib/datasheets/

unit:
	python3 -m unittest discover -s benches/sizing -q
	tclsh tests/all.tcl

sizing:
	@mkdir -p doc/results build/sizing
	python3 benches/sizing/study.py build/sizing >build/sizing/report.txt
	{ echo "# written by make sizing from python3 benches/sizing/study.py on $$(git rev-parse --short HEAD)"; cat build/sizing/report.txt; } >doc/results/sizing.txt

check: $(CHECKS)

signoff: views
	$(SIGNOFF) run signoff/omdcvs.toml

results: views
	@mkdir -p doc/results
	{ echo "# written by make results from signoff run signoff/omdcvs.toml -v"; $(SIGNOFF) run signoff/omdcvs.toml -v; } >doc/results/signoff.txt.tmp
	mv doc/results/signoff.txt.tmp doc/results/signoff.txt

pending:
	@echo "signoff/pending:"
	@grep -vE '^\s*(#|$$)' signoff/pending

test:
	$(MAKE) views
	$(MAKE) check
	$(MAKE) unit
	$(MAKE) signoff
	$(MAKE) pending

install:
	mkdir -p $(INSTALL_DIR)
	ln -sfn $(CURDIR)/tcl $(INSTALL_DIR)/omdcvs

clean:
	rm -rf build
