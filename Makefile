# ============================================================================
# Makefile : build and test taftile
# ============================================================================

CARGO   ?= cargo
PYTHON  ?= $(or $(PYTHON_EXE),python3)
BUILD   := build/cells
REPORTS := build/layout_check
TAFTILE := target/release/taftile
CELLS   := $(wildcard cells/*.toml)
SOURCES := Cargo.toml Cargo.lock crates/taftile/Cargo.toml $(shell find crates/taftile/src -name "*.rs")

.PHONY: all cells sizing sizing-check check-layout test signoff clean

all: cells sizing-check

# ----------------------------------------------------------------------------
# Compiler and cells
# ----------------------------------------------------------------------------

$(TAFTILE): $(SOURCES)
	$(CARGO) build --release --locked

# Every description is read before any cell is written, so one bad file
# leaves build/cells untouched.
cells: $(TAFTILE) $(CELLS)
	$(TAFTILE) build --out $(BUILD) $(CELLS)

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
# cell are printed. The target reads the cells that make has built and does
# not rebuild them, so its output names no cell that passes.
check-layout:
	@mkdir -p $(REPORTS)
	@status=0; failed=0; \
	for description in $(CELLS); do \
	  name=$$(basename $$description .toml); \
	  if ! $(PYTHON) checks/layout_check.py $$description $(BUILD)/$$name.gds > $(REPORTS)/$$name.txt 2>&1; then \
	    grep -v ' pass$$' $(REPORTS)/$$name.txt; \
	    status=1; failed=$$((failed + 1)); \
	  fi; \
	done; \
	echo "layout check: $$failed of $(words $(CELLS)) cells fail, reports in $(REPORTS)"; \
	exit $$status

# ----------------------------------------------------------------------------
# Tests and signoff
# ----------------------------------------------------------------------------

# The layout check's tests plant their faults in copies of the built cells.
test: cells
	$(CARGO) test --locked
	$(PYTHON) checks/tests/test_layout_check.py

signoff: cells
	signoff run signoff/taftile.toml

clean:
	rm -rf build target
