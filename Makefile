CARGO     ?= cargo
SIGNOFF   ?= signoff
PYTHON3   ?= python3
VENV      := build/venv
CRUSTCELL := target/release/crustcell
CONFIG    := signoff/sram8t.toml
RUST_SRC  := Cargo.toml Cargo.lock char/device_table.toml $(shell find src -name '*.rs')

.PHONY: all views update-views test signoff pending clean venv

all: signoff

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
$(VENV)/.installed: char/requirements.txt
	$(PYTHON3) -m venv $(VENV)
	$(VENV)/bin/pip install -q -r char/requirements.txt
	@touch $@

venv: $(VENV)/.installed

test: venv
	$(CARGO) test --release --locked
	cd char && ../$(VENV)/bin/python -m pytest -q

signoff: views venv
	$(SIGNOFF) run $(CONFIG)
	@$(MAKE) --no-print-directory pending

pending:
	@echo "open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
