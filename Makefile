# ============================================================================
# Makefile : build and test taftile
# ============================================================================

CARGO   ?= cargo
PYTHON  ?= $(or $(PYTHON_EXE),python3)
BUILD   := build/cells
CASEOUT := build/cases
REPORTS := build/layout_check
TAFTILE := target/release/taftile
CELLS   := $(wildcard cells/*.toml)
CASES   := $(wildcard tests/cases/descriptions/lu_*.toml)
SOURCES := Cargo.toml Cargo.lock crates/taftile/Cargo.toml $(shell find crates/taftile/src -name "*.rs")

.PHONY: all cells cases sizing sizing-check check-layout test signoff clean

all: cells cases sizing-check

# ----------------------------------------------------------------------------
# Compiler and cells
# ----------------------------------------------------------------------------

$(TAFTILE): $(SOURCES)
	$(CARGO) build --release --locked

# Every description is read before any cell is written, so one bad file
# leaves build/cells untouched.
cells: $(TAFTILE) $(CELLS)
	$(TAFTILE) build --out $(BUILD) $(CELLS)

# The large arrays of the latch-up cases are signed off like the cells.
cases: $(TAFTILE) $(CASES)
	$(TAFTILE) build --out $(CASEOUT) $(CASES)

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
# Layout check
# ----------------------------------------------------------------------------

# Each report goes to build/layout_check, and only the lines of a failing
# cell are printed. The target reads the cells and cases that make has built
# and does not rebuild them, so its output names no cell that passes.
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
	exit $$status

# ----------------------------------------------------------------------------
# Tests and signoff
# ----------------------------------------------------------------------------

# The layout check's tests plant their faults in copies of the built cells.
test: cells cases
	$(CARGO) test --locked
	$(PYTHON) checks/tests/test_layout_check.py
	python3 benches/tests/test_measure.py

signoff: cells
	signoff run signoff/taftile.toml

clean:
	rm -rf build target
