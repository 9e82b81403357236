# crustcell flow. `make` builds every view and signs off; `make test` runs the tests.
# `make views` writes build/ only. `make update-views` copies the built SPICE and LEF into views/
# and is run by a developer after a source change, never by CI (design review R7).

CARGO     ?= cargo
SIGNOFF   ?= signoff
PYTHON3   ?= python3
VENV      := build/venv
CRUSTCELL := target/release/crustcell
CONFIG    := signoff/sram8t.toml
RUST_SRC  := Cargo.toml Cargo.lock $(shell find src -name '*.rs')

.PHONY: all views update-views test signoff pending clean venv

all: signoff

$(CRUSTCELL): $(RUST_SRC)
	$(CARGO) build --release --locked
	@touch $@

views: $(CRUSTCELL)
	rm -rf build/spice build/gds build/lef
	$(CRUSTCELL) build --out build

update-views: views
	rm -rf views/spice views/lef
	mkdir -p views
	cp -r build/spice build/lef views/

# The Python side (char/: ngspice characterisation) runs in a venv from PyPI under build/.
$(VENV)/.installed: char/requirements.txt
	$(PYTHON3) -m venv $(VENV)
	$(VENV)/bin/pip install -q -r char/requirements.txt
	@touch $@

venv: $(VENV)/.installed

test: venv
	$(CARGO) test --release --locked
	cd char && ../$(VENV)/bin/python -m pytest -q

# The whole sign-off on what was just built; its last line is the verdict.
signoff: views venv
	$(SIGNOFF) run $(CONFIG)
	@$(MAKE) --no-print-directory pending

pending:
	@echo "open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
