# ============================================================================
# Makefile : build and test taftile
# ============================================================================

CARGO   ?= cargo
PYTHON  ?= $(or $(PYTHON_EXE),python3)
BUILD   := build/cells
CASEOUT := build/cases
REPORTS := build/layout_check
TAFTILE := target/release/taftile
XSCHEM  ?= xschem
NETLIST := build/xschem
CELLS   := $(wildcard cells/*.toml)
CASES   := $(wildcard tests/cases/descriptions/lu_*.toml)
BLOCKS  := $(wildcard tests/cases/floorplans/*.toml)
PLANS   := $(wildcard floorplans/*.toml)
BLOCKOUT := build/blocks
TOPS    := otra_rect
SOURCES := Cargo.toml Cargo.lock crates/taftile/Cargo.toml $(shell find crates/taftile/src -name "*.rs")

.PHONY: all cells cases blocks extracted sizing sizing-check symbols check-symbols netlists check-layout mc star-report star-report-otra_rect test signoff clean

all: cells cases blocks sizing-check netlists extracted

# ----------------------------------------------------------------------------
# Compiler and cells
# ----------------------------------------------------------------------------

$(TAFTILE): $(SOURCES)
	$(CARGO) build --release --locked

# Every description is read before any cell is written, so one bad file
# leaves build/cells untouched.
cells: $(TAFTILE) $(CELLS)
	$(TAFTILE) build --out $(BUILD) $(CELLS)

# The large arrays of the latch-up cases are signed off like the cells, and
# so are the test blocks, assembled from the cells in build/cells.
cases: $(TAFTILE) $(CASES) $(BLOCKS) cells
	$(TAFTILE) build --out $(CASEOUT) $(CASES)
	$(TAFTILE) assemble --out $(CASEOUT) --cells $(BUILD) $(BLOCKS)

# The rectifier, floorplans/otra_rect.toml, assembled from the same cells.
blocks: $(TAFTILE) $(PLANS) cells
	$(TAFTILE) assemble --out $(BLOCKOUT) --cells $(BUILD) $(PLANS)

# The spec rows simulate signoff's rc netlist of the rectifier reduced to
# the wiring of the star and current nets of its floorplan (extracted in
# signoff/taftile.toml), because the full netlist costs ten times the
# schematic's simulation time and more. With reduced empty, signoff extracts
# the full netlist instead of reading the reduced one.
KEPT := ip in VO IIN b c xotra_dpp xotra_dpn xotra_dnp xotra_dnn xotra_inv1 xotra_inv2

extracted: blocks netlists
	signoff extract -D reduced= signoff/taftile.toml otra_rect --to $(BLOCKOUT)/full
	python3 benches/netlist/reduce_rc.py $(BLOCKOUT)/full/otra_rect.spice $(BLOCKOUT)/otra_rect.rc.spice $(KEPT:%=--keep %)

# ----------------------------------------------------------------------------
# Sizing of the MA/MB pair
# ----------------------------------------------------------------------------

# sizing rewrites the committed outputs, sizing-check writes the same files
# under build/sizing, where signoff compares them with the committed ones.
sizing: $(TAFTILE)
	$(TAFTILE) size --out .

sizing-check: $(TAFTILE)
	$(TAFTILE) size --out build/sizing

# ----------------------------------------------------------------------------
# Schematics
# ----------------------------------------------------------------------------

# TOPS names the top schematics xschem/NAME.sch, each netlisted with the
# subcircuits below it into build/xschem/NAME.spice. The cells' symbols carry
# no body, which signoff takes from build/cells.
symbols:
	$(PYTHON) xschem/make_symbols.py

check-symbols:
	$(PYTHON) xschem/make_symbols.py --check

netlists: $(TOPS:%=$(NETLIST)/%.spice)

# xschem crashes without HOME and quits silently when HOME does not exist,
# so it runs with its own. It reports errors and open nets only in its log
# and still writes the netlist, so both are searched and a failing netlist
# is removed.
$(NETLIST)/%.spice: xschem/%.sch xschem/xschemrc $(wildcard xschem/*.sch xschem/*.sym xschem/symbols/*.sym)
	@mkdir -p $(NETLIST)/home
	@rm -f $@
	@HOME=$(abspath $(NETLIST)/home) $(XSCHEM) --netlist --spice --no_x --quit \
	  --rcfile xschem/xschemrc --netlist_path $(NETLIST) --netlist_filename $*.spice \
	  --log $(NETLIST)/$*.log $< < /dev/null > $(NETLIST)/$*.out 2>&1; \
	status=$$?; \
	problems=$$(grep -h -E '^(Error|Warning)|not found|unable to' $(NETLIST)/$*.log; \
	            grep -h -E 'IS MISSING|__UNCONNECTED_PIN__' $@ 2>/dev/null); \
	if [ $$status -ne 0 ] || [ ! -s $@ ] || [ -n "$$problems" ]; then \
	  cat $(NETLIST)/$*.out; echo "$$problems"; \
	  echo "xschem: $< fails (exit $$status), log in $(NETLIST)/$*.log"; \
	  rm -f $@; exit 1; \
	fi; \
	echo "xschem: $@"

# ----------------------------------------------------------------------------
# Layout check
# ----------------------------------------------------------------------------

# Each report goes to build/layout_check, and only the lines of a failing
# cell are printed. The target reads the cells, cases and blocks that make
# has built and does not rebuild them, so its output names no cell that
# passes. Each block (build/cases/NAME.gds of tests/cases/floorplans/NAME.toml
# and build/blocks/NAME.gds of floorplans/NAME.toml) is checked instance by
# instance against the descriptions in cells.
check-layout:
	@mkdir -p $(REPORTS)
	@status=0; failed=0; \
	for entry in $(CELLS:%=%:$(BUILD)) $(CASES:%=%:$(CASEOUT)); do \
	  description=$${entry%%:*}; folder=$${entry#*:}; \
	  name=$$(basename $$description .toml); \
	  if ! $(PYTHON) checks/layout_check.py $$description $$folder/$$name.gds > $(REPORTS)/$$name.txt 2>&1; then \
	    grep -v ' pass$$' $(REPORTS)/$$name.txt; \
	    status=1; failed=$$((failed + 1)); \
	  fi; \
	done; \
	echo "layout check: $$failed of $(words $(CELLS) $(CASES)) cells fail, reports in $(REPORTS)"; \
	failed=0; \
	for entry in $(BLOCKS:%=%:$(CASEOUT)) $(PLANS:%=%:$(BLOCKOUT)); do \
	  floorplan=$${entry%%:*}; folder=$${entry#*:}; \
	  name=$$(basename $$floorplan .toml); \
	  if ! $(PYTHON) checks/layout_check.py --block $$folder/$$name.gds cells > $(REPORTS)/$$name.txt 2>&1; then \
	    grep -v ' pass$$' $(REPORTS)/$$name.txt; \
	    status=1; failed=$$((failed + 1)); \
	  fi; \
	done; \
	echo "layout check: $$failed of $(words $(BLOCKS) $(PLANS)) blocks fail, reports in $(REPORTS)"; \
	exit $$status

# ----------------------------------------------------------------------------
# Offset over mismatch
# ----------------------------------------------------------------------------

SAMPLES    ?= 300
MC_JOBS    ?= 4
MC_CORNERS ?= tt ss_hot ff_cold
MC         := build/mc

# Each corner runs SAMPLES mismatch samples and one run without mismatch into
# folders of its own, which signoff empties first. A failing signoff call does
# not stop the other corners, and the table script then fails on the runs it
# lacks, so make mc passes only with every run read and every row met.
mc: cells netlists
	@rm -f $(MC)/offset.md; status=0; \
	for corner in $(MC_CORNERS); do \
	  signoff sim signoff/taftile.toml zero --schematic --samples $(SAMPLES) --corner $$corner \
	    -j $(MC_JOBS) --out $(MC)/$$corner/samples || status=1; \
	  signoff sim signoff/taftile.toml zero --schematic --samples 0 --corner $$corner \
	    -j 1 --out $(MC)/$$corner/nominal || status=1; \
	done; \
	$(PYTHON) benches/mc/offset_table.py $(MC) --samples $(SAMPLES) --corners $(MC_CORNERS) \
	  --out $(MC)/offset.md || status=1; \
	exit $$status

# ----------------------------------------------------------------------------
# Star point resistance of the star test block and the rectifier
# ----------------------------------------------------------------------------

# Runs outside CI. The study reads signoff's extraction of star_row and the
# node positions that the extraction leaves in its own folder.
STAR_RC := build/signoff/taftile.extract.star_row/cells/star_row/rc/flat.res.ext

star-report: cases
	signoff extract signoff/taftile.toml star_row
	$(PYTHON) benches/study/star_resistance.py build/extracted/star_row.spice $(STAR_RC) \
	  $(CASEOUT)/star_row.placement --floorplan tests/cases/floorplans/star_row.toml --gds $(CASEOUT)/star_row.gds

# The rectifier's block is read in the same way from the full rc netlist
# that make extracted leaves, and its IP and IN routes compared.
RECT_NETLIST ?= $(BLOCKOUT)/full/otra_rect.spice
RECT_RC      ?= build/signoff/taftile.extract.otra_rect/cells/otra_rect/rc/flat.res.ext
RECT_BLOCK   ?= $(BLOCKOUT)/otra_rect

star-report-otra_rect: extracted
	$(PYTHON) benches/study/star_resistance.py $(RECT_NETLIST) $(RECT_RC) $(RECT_BLOCK).placement \
	  --floorplan floorplans/otra_rect.toml --gds $(RECT_BLOCK).gds --pair IP IN

# ----------------------------------------------------------------------------
# Tests and signoff
# ----------------------------------------------------------------------------

# The layout check's tests plant their faults in copies of the built cells.
test: cells cases
	$(CARGO) test --locked
	$(PYTHON) xschem/make_symbols.py --check
	$(PYTHON) checks/tests/test_layout_check.py
	python3 benches/tests/test_measure.py
	$(PYTHON) benches/tests/test_offset_table.py
	python3 benches/tests/test_step.py
	python3 benches/tests/test_noise.py
	python3 benches/tests/test_pair.py
	python3 benches/tests/test_reduce_rc.py
	python3 benches/tests/test_passive_crossing.py
	$(PYTHON) benches/tests/test_star_resistance.py

signoff: cells
	signoff run signoff/taftile.toml

clean:
	rm -rf build target
