CARGO     ?= cargo
SIGNOFF   ?= signoff
PYTHON3   ?= python3
VENV      := build/venv
CRUSTCELL := target/release/crustcell
CONFIG    := signoff/sram8t.toml
RUST_SRC  := Cargo.toml Cargo.lock char/device_table.toml $(shell find src -name '*.rs')

# the GuardRing samples, the arrays, the column and the blocks
GUARD_RING_CELLS := cc_s_guardring_pmin cc_s_guardring_pn cc_array8x8 cc_array16x16 cc_col16 cc_sram8x8

.PHONY: all views update-views test check-layout signoff pending clean venv

all: views check-layout signoff

$(CRUSTCELL): $(RUST_SRC)
	$(CARGO) build --release --locked
	@touch $@

views: $(CRUSTCELL)
	rm -rf build/spice build/gds build/lef
	$(CRUSTCELL) build --out build

# CI never runs this, so that a source change committed without its views fails `rebuilt`.
update-views: views
	rm -rf views/spice views/lef
	mkdir -p views
	cp -r build/spice build/lef views/

# python venv from pypi
$(VENV)/.installed: char/requirements.txt checks/requirements.txt
	$(PYTHON3) -m venv $(VENV)
	$(VENV)/bin/pip install -q -r char/requirements.txt -r checks/requirements.txt
	@touch $@

venv: $(VENV)/.installed

test: venv
	$(CARGO) test --release --locked
	cd char && ../$(VENV)/bin/python -m pytest -q
	cd checks && ../$(VENV)/bin/python -m pytest -q tests

# guard_ring.py fails on a missing file, so a listed cell that was not built fails here
check-layout: views venv
	$(VENV)/bin/python checks/guard_ring.py $(GUARD_RING_CELLS:%=build/gds/%.gds)

signoff: views venv
	$(SIGNOFF) run $(CONFIG)
	@$(MAKE) --no-print-directory pending

pending:
	@echo "open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
