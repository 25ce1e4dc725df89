# ============================================================================
# Makefile : build and test taftile
# ============================================================================

CARGO   ?= cargo
BUILD   := build/cells
TAFTILE := target/release/taftile
CELLS   := $(wildcard cells/*.toml)
SOURCES := Cargo.toml Cargo.lock crates/taftile/Cargo.toml $(wildcard crates/taftile/src/*.rs)

.PHONY: all cells test signoff clean

all: cells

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
# Tests and signoff
# ----------------------------------------------------------------------------

test:
	$(CARGO) test --locked

signoff: cells
	signoff run signoff/taftile.toml

clean:
	rm -rf build target
