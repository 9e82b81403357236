CARGO     ?= cargo
SIGNOFF   ?= signoff
PYTHON3   ?= python3
VENV      := build/venv
CRUSTCELL := target/release/crustcell
CONFIG    := signoff/sram8t.toml
MAGICRC   := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
RUST_SRC  := Cargo.toml Cargo.lock char/device_table.toml $(shell find src -name '*.rs')

# the GuardRing samples, the arrays, the column and the blocks
GUARD_RING_CELLS := cc_s_guardring_pmin cc_s_guardring_pn cc_array8x8 cc_array16x16 cc_col16 cc_sram8x8

# blocks simulated on the project's own extraction
PEX_CELLS := cc_sram8x8

.PHONY: all views pex update-views test check-layout check-extraction signoff pending clean venv

all: views check-layout check-extraction signoff

$(CRUSTCELL): $(RUST_SRC)
	$(CARGO) build --release --locked
	@touch $@

views: $(CRUSTCELL)
	rm -rf build/spice build/gds build/lef build/pex
	$(CRUSTCELL) build --out build
	@$(MAKE) --no-print-directory pex

pex: $(PEX_CELLS:%=build/pex/%.spice)

build/pex/%.spice: build/gds/%.gds build/spice/%.spice pex/extract.tcl pex/assemble.py
	@test -f $(MAGICRC) || { echo "pex: no Magic set-up at $(MAGICRC) (PDK_ROOT=$(PDK_ROOT))" >&2; exit 1; }
	mkdir -p build/pex/$*
	cd build/pex/$* && PEX_CELL=$* PEX_GDS=../../gds/$*.gds \
	  magic -dnull -noconsole -rcfile $(MAGICRC) ../../../pex/extract.tcl > extract.log 2>&1 \
	  || { tail -5 extract.log >&2; exit 1; }
	$(PYTHON3) pex/assemble.py $* build/pex/$* build/spice/$*.spice --source build/gds/$*.gds --out $@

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
	cd pex && ../$(VENV)/bin/python -m pytest -q tests

# guard_ring.py fails on a missing file, so a listed cell that was not built fails here
check-layout: views venv
	$(VENV)/bin/python checks/guard_ring.py $(GUARD_RING_CELLS:%=build/gds/%.gds)

# the project's extraction against the schematic and against Magic's full "rc" netlist
check-extraction: views
	$(SIGNOFF) extract signoff/sram8t_rc.toml $(PEX_CELLS)
	for cell in $(PEX_CELLS); do \
	  $(PYTHON3) pex/check.py $$cell build/pex/$$cell.spice build/spice/$$cell.spice build/extracted/$$cell.spice || exit 1; \
	done

signoff: views venv
	$(SIGNOFF) run $(CONFIG)
	@$(MAKE) --no-print-directory pending

pending:
	@echo "open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
